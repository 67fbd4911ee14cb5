rail excursion for fast supply steps with the ring running
.include $ROOT/spice/ring_core.sp
.include $ROOT/spice/dalpwm_core.sp

.param edge=100p
.param release=1n
.param ramp=2n
.param jump=100m
.param first={release+80n}
.param second={first+80n}
.param tstop={second+80n}
.param high=0

* The step goes down from the typical and fast supplies and up from the bottom of the supply
* range, so that the supply never leaves the 1.62 V to 1.98 V range.
.param sign={vdd - jump < 1.62 - 1m ? 1 : -1}
.param moved={vdd + sign*jump}

* supplies and references
vdd vdd 0 pwl(0 {vdd} {first} {vdd} {first+ramp} {moved} {second} {moved} {second+ramp} {vdd})
vrefs vrefs 0 0.9
rref vrefs vref 1k
iref vdd iref 10u

* trim code 0, or 31 with high=1, following the supply
vt0 tsrc 0 pwl(0 {high*vdd} {first} {high*vdd} {first+ramp} {high*moved} {second} {high*moved} {second+ramp} {high*vdd})
rt0 tsrc t0 300
rt1 tsrc t1 300
rt2 tsrc t2 300
rt3 tsrc t3 300
rt4 tsrc t4 300

* stage 0 released once, the other hold lines low
vh0 hsrc0 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rh0 hsrc0 hold0 300
rh1 0 hold1 300
rh2 0 hold2 300

xcore iref vref t0 t1 t2 t3 t4 hold0 hold1 hold2 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vrail vdd 0 dalpwm_core

* next stage, two mux2i data inputs of about 4.3 fF on every tap output
ctp0 tapp0 0 8.6f
ctn0 tapn0 0 8.6f
ctp1 tapp1 0 8.6f
ctn1 tapn1 0 8.6f
ctp2 tapp2 0 8.6f
ctn2 tapn2 0 8.6f
ctp3 tapp3 0 8.6f
ctn3 tapn3 0 8.6f

.csparam first={first} second={second} tstop={tstop} supply={vdd}
.save v(vrail) v(vdd) v(tapp0)

.control
foreach code 0 1
  alterparam high = $code
  reset
  tran 100p $&tstop
  set run = $curplot

  * running level before the first step, and its own spread as a floor
  let before = first - 10n
  meas tran level avg v(vrail) from=$&before to=$&first
  meas tran floor_low min v(vrail) from=$&before to=$&first
  meas tran floor_high max v(vrail) from=$&before to=$&first

  * largest excursion after each step
  let after = second - 1n
  meas tran first_low min v(vrail) from=$&first to=$&after
  meas tran first_high max v(vrail) from=$&first to=$&after
  meas tran second_low min v(vrail) from=$&second to=$&tstop
  meas tran second_high max v(vrail) from=$&second to=$&tstop
  let first_mv = 1000*max(level - first_low, first_high - level)
  let second_mv = 1000*max(level - second_low, second_high - level)
  let floor_mv = 1000*max(level - floor_low, floor_high - level)

  * tapp0 swings in the last 10 ns before each step and before the end while the ring runs
  let end_before = second - 10n
  let end_last = tstop - 10n
  meas tran swing_first pp v(tapp0) from=$&before to=$&first
  meas tran swing_second pp v(tapp0) from=$&end_before to=$&second
  meas tran swing_last pp v(tapp0) from=$&end_last to=$&tstop
  let swing = min(min(swing_first, swing_second), swing_last)

  setplot const
  let first_trim{$code}_mv = {$run}.first_mv
  let second_trim{$code}_mv = {$run}.second_mv
  let floor_trim{$code}_mv = {$run}.floor_mv
  let level_trim{$code}_v = {$run}.level
  let swing_trim{$code} = {$run}.swing
end

* code 1 of the loop is trim 31
let vrail_step_mv = max(max(first_trim0_mv, second_trim0_mv), max(first_trim1_mv, second_trim1_mv))
let floor_mv = max(floor_trim0_mv, floor_trim1_mv)
let step_trim0_mv = max(first_trim0_mv, second_trim0_mv)
let step_trim31_mv = max(first_trim1_mv, second_trim1_mv)
let level_trim31_v = level_trim1_v
* no figure unless the ring ran through both steps at both codes
let swing = min(swing_trim0, swing_trim1)
if swing > 0.5*supply
  echo "vrail_step_mv = $&vrail_step_mv"
else
  echo "the ring stopped: tapp0 swung only $&swing V in one of the windows"
end
echo "step_trim0_mv = $&step_trim0_mv"
echo "step_trim31_mv = $&step_trim31_mv"
echo "first_step_trim0_mv = $&first_trim0_mv"
echo "second_step_trim0_mv = $&second_trim0_mv"
echo "first_step_trim31_mv = $&first_trim1_mv"
echo "second_step_trim31_mv = $&second_trim1_mv"
echo "running_floor_mv = $&floor_mv"
echo "vrail_trim0_v = $&level_trim0_v"
echo "vrail_trim31_v = $&level_trim31_v"
echo "tap_swing_v = $&swing"
.endc
.end
