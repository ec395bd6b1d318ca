* nadir-load arc edge, batch check with .meas: ${cell} ${related} to ${pin} at ${corner}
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

* INPUT EDGE, OTHER INPUTS, LOAD AND PULL
vin ${related} 0 pwl(0 ${in_from} ${edge_start} ${in_from} ${edge_end} ${in_to})
${ties}
xdut ${ports} ${cell}
cload ${pin} 0 ${load}
vpullctl pullctl 0 pwl(${pull_shape})
bpull ${pin} 0 i = v(pullctl) * (v(${pin}) - ${pull_rail})

.control
tran ${step} ${stop}
meas tran input_at when v(${related})=${in_half} ${in_edge}=1
meas tran output_at when v(${pin})=${out_half} ${out_edge}=1
meas tran low_at when v(${pin})=${out_low} ${out_edge}=1
meas tran high_at when v(${pin})=${out_high} ${out_edge}=1
let delay_ns = (output_at - input_at) * 1e9
let transition_ns = abs(high_at - low_at) * 1e9
print delay_ns transition_ns
.endc
.end
