* nadir-load small-signal pin capacitance deck: ${cell} ${related} at ${corner}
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

* BIAS AND SMALL SIGNAL
vin ${related} 0 dc 0 ac 1
${ties}
xdut ${ports} ${cell}
${load}

.save i(vin)
.end
