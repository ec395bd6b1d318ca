* nadir-load coupled-line deck: ${victim} victim, ${aggressor} aggressors, ${layer} at ${spacing_um} um, ${length_um} um in ${segments} segments, ${corner}
.lib ${models}/cornerMOSlv.lib ${mos}
.include ${netlist}
.temp ${temp}
.options ${options}

* SUPPLIES
vvdd vdd 0 ${vdd}
vvss vss 0 0

* DRIVER INPUTS
${inputs}

* DRIVERS
xdrive_left ${left_ports} ${aggressor}
xdrive_victim ${victim_ports} ${victim}
xdrive_right ${right_ports} ${aggressor}

* COUPLING
.subckt coupling near far c=1e-15
ccouple near far {c}
.ends

* LINES
* Each line has nodes 0 (driver output) to ${segments} (far end); victim and aggressor
* nodes of the same index are joined by the coupling capacitors.
${lines}

* RECEIVERS
xreceive_left ${left_receiver_ports} ${receiver}
xreceive_victim ${victim_receiver_ports} ${receiver}
xreceive_right ${right_receiver_ports} ${receiver}

.save ${saved}
${control}
.end
