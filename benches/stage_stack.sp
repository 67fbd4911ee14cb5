ring stage stack at the crossing against tail current
* Both inputs and both outputs of one stage share a node, as they do where the running ring
* crosses, so the load diode, the pair and the tail stack up across VRAIL at one current.
* VRAIL stands at its regulated 1.45 V, and the tail's mirror is fed from VDD like trim_dac's.

.include spice/ring_stage.sp

vrail vrail 0 1.45
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xmirror vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
vhold hold 0 0
xstage x x x x hold vbn vrail 0 ring_stage

.save v(x) v(xstage.tail) @m.xstage.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xstage.xtail.msky130_fd_pr__nfet_01v8[id]

.control
dc ibias 5u 400u 1u
let margin = v(xstage.tail) - @m.xstage.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let stack = 1.45 - v(xstage.tail)
meas dc itail_at_margin when margin=0.05 fall=1
meas dc stack_at_20u find stack at=20u
meas dc margin_at_20u find margin at=20u
let stack_itail_max_ua = 1e6*itail_at_margin
let stack_20u_mv = 1000*stack_at_20u
let stack_margin_20u_mv = 1000*margin_at_20u
print stack_itail_max_ua stack_20u_mv stack_margin_20u_mv
.endc
.end
