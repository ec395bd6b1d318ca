* small pad netlist for the netlist view

.subckt leaf a b
R1 a b 1k
.ends leaf

.subckt unused a
Xdiode a 0 dantenna l=1u w=1u
.ends unused

.subckt driver in out
Xleaf in out leaf
Xnode dantenna out leaf
D1 out in dantenna
.ends driver

.subckt clamp pad gate
Xdiode gate pad dantenna l=1u w=2u
Xpdiode pad gate dpantenna l=1u w=1u
Xleaf pad gate leaf
.ends clamp

.subckt top in pad
Xdriver in mid driver
Xclamp pad
+ mid clamp
.ends top
