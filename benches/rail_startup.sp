rail start-up on a supply ramp with the ring held at stage 0
.include $ROOT/spice/ring_core.sp
.include $ROOT/spice/dalpwm_core.sp

.param ramp=3u
.param release=8u
.param edge=100p
.param tstop={release+20n}

* supply ramp and references
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefs vrefs 0 0.9
rref vrefs vref 1k
iref vdd iref 10u

* trim code 16
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 pwl(0 0 {ramp} {vdd})

* hold lines as in reset
* HOLD0 follows the supply up, as the logic holds stage 0 while reset is asserted.
vh0 hsrc0 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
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

.csparam ramp={ramp} release={release} tstop={tstop} supply={vdd}
.save v(vrail) v(tapp0)

.control
tran 10n $&tstop

* rail just before the release
let before = release - 1n
meas tran settled find v(vrail) at=$&before
meas tran peak max v(vrail) from=0 to=$&before
let overshoot = 1000*(peak - settled)

* last sample outside 1 mV between the end of the ramp and the release
let window = (time ge ramp) * (time le before)
let outside = window * (abs(v(vrail) - settled) gt 1m)
let last = vecmax(outside*time)
let settle = 0
if last > ramp
  let settle = (last - ramp)/1u
end

* rising edges of tapp0 in the 20 ns after the release
let after = (time ge release) * (time le release + 20n)
let high = after * (v(tapp0) gt supply/2)
let count = length(high)
let edges = 0
let index = 1
while index < count
  if high[index] > high[index - 1]
    let edges = edges + 1
  end
  let index = index + 1
end

echo "vrail_settled_v = $&settled"
echo "vrail_overshoot_mv = $&overshoot"
echo "settle_us = $&settle"
echo "ring_edges = $&edges"
.endc
.end
