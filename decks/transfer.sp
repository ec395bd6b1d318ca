* nadir-load transfer curve deck: ${cell} at ${corner}, output unloaded
.lib ${models}/cornerMOSlv.lib ${mos}
.include ${netlist}
.temp ${temp}
.options ${options}

* SUPPLIES
vvdd vdd 0 ${vdd}
vvss vss 0 0

* INPUT AND CELL
vin in 0 dc 0
xcell ${ports} ${cell}

.save v(out)
${control}
.end
