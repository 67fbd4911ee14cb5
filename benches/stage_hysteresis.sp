ring stage hysteresis against a slow differential sweep
* Three stages in cascade, so that the middle one takes the ring's own common mode from the first
* and drives the next stage's input. The input is swept up and then down, and a latch in either of
* the first two stages shows as a shift of the middle stage's output crossing between the two.
* VRAIL stands at its regulated 1.45 V, and the tails mirror a swept current as in stage_stack.

.param itail=150u
.include spice/ring_stage.sp

vrail vrail 0 1.45
vdd vdd 0 {vdd}
ibias vdd vbn {itail}
xmirror vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

* differential input about the ring's common mode
vcm cm 0 0.9
vd d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5

xa inp inn ap an 0 vbn vrail 0 ring_stage
xb ap an bp bn 0 vbn vrail 0 ring_stage
xc bp bn cp cn 0 vbn vrail 0 ring_stage

.control
set worst = 0
foreach current 100e-6 200e-6 350e-6
  alterparam itail = $current
  reset
  dc vd -0.3 0.3 0.5m
  let out = v(bp) - v(bn)
  meas dc up when out=0 cross=1
  set rising = "$&up"
  dc vd 0.3 -0.3 -0.5m
  let out = v(bp) - v(bn)
  meas dc down when out=0 cross=1
  let shift = 0.01*floor(1e5*abs($rising - down) + 0.5)
  echo "hysteresis at $current A: $&shift mV"
  if shift > $worst
    set worst = "$&shift"
  end
end
echo "hysteresis_mv = $worst"
.endc
.end
