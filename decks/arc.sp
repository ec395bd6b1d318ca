* nadir-load arc deck: ${cell} ${related} to ${pin} at ${corner}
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

.save v(${pin})
.end
