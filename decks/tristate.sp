* nadir-load three-state arc deck: ${cell} ${related} to ${pin} at ${corner}
.lib ${models}/cornerMOSlv.lib ${mos}
.lib ${models}/cornerMOShv.lib ${mos}
.lib ${models}/cornerRES.lib ${res}
.lib ${models}/cornerDIO.lib ${dio}
.include ${netlist}
.temp ${temp}
.options ${options}

* SUPPLIES
vvdd vdd 0 ${vdd}
vvss vss 0 0
viovdd iovdd 0 ${vddio}
viovss iovss 0 0

* SUBSTRATE
* The body of the kit's rppd resistor is the node sub!, which no port reaches.
.global sub!
vsub sub! 0 0

* STIMULUS AND LOAD
vin ${related} 0 pulse(0 ${in_rail} 1n 0.1n 0.1n 10n 1)
${ties}
xdut ${ports} ${cell}
cload ${pin} 0 1p

* PULL TOWARD vpullrail, with a conductance in siemens that vpullctl sets over time
vpullrail pullrail 0 dc 0
vpullctl pullctl 0 pwl(0 0 1 0)
bpull ${pin} 0 i = v(pullctl) * (v(${pin}) - v(pullrail))

.save v(${pin})
.end
