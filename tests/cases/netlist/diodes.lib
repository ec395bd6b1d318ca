* antenna diodes with and without transit time
.model dslow D (is=1e-18 cj0=1e-15 tt=7e-7)
.model dfast D (is=2e-18 tt = 1e-12 n=1.01)
.model dplain D (is=3e-18 n=1)

.subckt dantenna 1 2
.params l=1u w=1u
D1 1 2 dslow area=1
D2 1 2 dplain area=1
.ends dantenna

.subckt dpantenna 1 2
D1 1 2 dfast area=1
.ends dpantenna
