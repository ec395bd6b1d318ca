* nadir-load disable delay, batch check with .meas: ${cell} ${related} to ${pin} at ${corner}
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
.global sub!
vsub sub! 0 0

* DISABLE EDGE, DATA AND PULL
ven ${related} 0 pwl(0 ${en_on} ${edge_start} ${en_on} ${edge_end} ${en_off})
${ties}
xdut ${ports} ${cell}
cload ${pin} 0 ${load}
rpull ${pin} pullrail ${pull_ohm}
vpullrail pullrail 0 dc ${pull_rail}

.control
tran ${step} ${stop}
meas tran driven find v(${pin}) at=${edge_start}
let departed = driven ${departure}
meas tran input_at when v(${related})=${in_half} ${in_edge}=1
meas tran output_at when v(${pin})=$$&departed ${out_edge}=1
let delay_ns = (output_at - input_at) * 1e9
print delay_ns
.endc
.end
