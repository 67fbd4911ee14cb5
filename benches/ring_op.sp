ring core operating point, held and running
.param itail=120u
.param start=0
.param dac=0
.param trim=16
.param trel=3n

.include benches/ring_fixture.sp

* Device parameters are read by instance name, so this deck must be run on the schematic netlist.
.save v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.xs0.tail) v(xdut.xs1.tail) v(vbn) v(vrail)
.save @m.xdut.xs0.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs1.xtail.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 20p 12n

* held, stage 1 fully switched
meas tran held_high find v(xdut.n1) at=2.9n
meas tran held_low find v(xdut.p1) at=2.9n
meas tran held_tail find v(xdut.xs1.tail) at=2.9n
meas tran held_vdsat find @m.xdut.xs1.xtail.msky130_fd_pr__nfet_01v8[vdsat] at=2.9n
meas tran vbn_level find v(vbn) at=2.9n

* running, stage 0
let margin = v(xdut.xs0.tail) - @m.xdut.xs0.xtail.msky130_fd_pr__nfet_01v8[vdsat]
meas tran run_high max v(xdut.p0) from=6n to=12n
meas tran run_low min v(xdut.p0) from=6n to=12n
meas tran run_tail_min min v(xdut.xs0.tail) from=6n to=12n
meas tran run_tail_avg avg v(xdut.xs0.tail) from=6n to=12n
meas tran run_margin_min min margin from=6n to=12n
meas tran run_margin_avg avg margin from=6n to=12n

let op_held_swing_mv = 1000*(held_high-held_low)
let op_held_cm_mv = 500*(held_high+held_low)
let op_held_tail_mv = 1000*held_tail
let op_held_margin_mv = 1000*(held_tail-held_vdsat)
let op_swing_mv = 1000*(run_high-run_low)
let op_cm_mv = 500*(run_high+run_low)
let op_tail_min_mv = 1000*run_tail_min
let op_tail_avg_mv = 1000*run_tail_avg
let op_margin_min_mv = 1000*run_margin_min
let op_margin_avg_mv = 1000*run_margin_avg
print op_held_swing_mv op_held_cm_mv op_held_tail_mv op_held_margin_mv op_swing_mv op_cm_mv op_tail_min_mv op_tail_avg_mv op_margin_min_mv op_margin_avg_mv
.endc
.end
