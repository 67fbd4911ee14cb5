rail at each release over a replayed hold and run pattern
.include $ROOT/spice/ring_core.sp
.include $ROOT/spice/dalpwm_core.sp

* releases 100 ns apart, and the run before each hold
.param edge=100p
.param r1=20n r2={r1+100n} r3={r2+100n} r4={r3+100n} r5={r4+100n} r6={r5+100n} r7={r6+100n} r8={r7+100n} r9={r8+100n}
.param run1=95n run2=50n run3=15n run4=1n run5=95n run6=95n run7=30n run8=1n
.param h1={r1+run1} h2={r2+run2} h3={r3+run3} h4={r4+run4} h5={r5+run5} h6={r6+run6} h7={r7+run7} h8={r8+run8}
.param tstop={r9+5n}

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.9
rref vrefs vref 1k
iref vdd iref 10u

* trim code 0, raised to 31 below
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* hold lines
* Starts follow 0, 2, 4 in turn. Each hold moves to the next start stage, and stage 0
* is held from the operating point on, as after reset.
vh0 hsrc0 0 pwl(0 {vdd} {r1} {vdd} {r1+edge} 0 {h3} 0 {h3+edge} {vdd} {r4} {vdd} {r4+edge} 0
+ {h6} 0 {h6+edge} {vdd} {r7} {vdd} {r7+edge} 0)
vh1 hsrc1 0 pwl(0 0 {h1} 0 {h1+edge} {vdd} {r2} {vdd} {r2+edge} 0 {h4} 0 {h4+edge} {vdd} {r5} {vdd} {r5+edge} 0
+ {h7} 0 {h7+edge} {vdd} {r8} {vdd} {r8+edge} 0)
vh2 hsrc2 0 pwl(0 0 {h2} 0 {h2+edge} {vdd} {r3} {vdd} {r3+edge} 0 {h5} 0 {h5+edge} {vdd} {r6} {vdd} {r6+edge} 0
+ {h8} 0 {h8+edge} {vdd} {r9} {vdd} {r9+edge} 0)
rh0 hsrc0 hold0 300
rh1 hsrc1 hold1 300
rh2 hsrc2 hold2 300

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

.csparam r1={r1} r2={r2} r3={r3} r4={r4} r5={r5} r6={r6} r7={r7} r8={r8} r9={r9}
.csparam h1={h1} h2={h2} h3={h3} h4={h4} h5={h5} h6={h6} h7={h7} h8={h8}
.csparam tstop={tstop} supply={vdd}
.save v(vrail)

.control
set high = "$&supply"
let spread = vector(2)
let ripple = vector(2)
let level = vector(2)
let releases = vector(9)
let ripples = vector(8)
let pass = 0

dowhile pass < 2
  if pass = 1
    alter vt0 dc = $high
    alter vt1 dc = $high
    alter vt2 dc = $high
    alter vt3 dc = $high
    alter vt4 dc = $high
  end
  * A 1 ns largest step moved the rail at a release by up to 0.7 mV.
  tran 100p $&tstop

  * rail at every release
  meas tran rail1 find v(vrail) at=$&r1
  meas tran rail2 find v(vrail) at=$&r2
  meas tran rail3 find v(vrail) at=$&r3
  meas tran rail4 find v(vrail) at=$&r4
  meas tran rail5 find v(vrail) at=$&r5
  meas tran rail6 find v(vrail) at=$&r6
  meas tran rail7 find v(vrail) at=$&r7
  meas tran rail8 find v(vrail) at=$&r8
  meas tran rail9 find v(vrail) at=$&r9
  let releases[0] = rail1
  let releases[1] = rail2
  let releases[2] = rail3
  let releases[3] = rail4
  let releases[4] = rail5
  let releases[5] = rail6
  let releases[6] = rail7
  let releases[7] = rail8
  let releases[8] = rail9

  * peak to peak within each run
  meas tran ripple1 pp v(vrail) from=$&r1 to=$&h1
  meas tran ripple2 pp v(vrail) from=$&r2 to=$&h2
  meas tran ripple3 pp v(vrail) from=$&r3 to=$&h3
  meas tran ripple4 pp v(vrail) from=$&r4 to=$&h4
  meas tran ripple5 pp v(vrail) from=$&r5 to=$&h5
  meas tran ripple6 pp v(vrail) from=$&r6 to=$&h6
  meas tran ripple7 pp v(vrail) from=$&r7 to=$&h7
  meas tran ripple8 pp v(vrail) from=$&r8 to=$&h8
  let ripples[0] = ripple1
  let ripples[1] = ripple2
  let ripples[2] = ripple3
  let ripples[3] = ripple4
  let ripples[4] = ripple5
  let ripples[5] = ripple6
  let ripples[6] = ripple7
  let ripples[7] = ripple8

  print releases
  let spread[pass] = 1000*(vecmax(releases) - vecmin(releases))
  let ripple[pass] = 1000*vecmax(ripples)
  let level[pass] = mean(releases)
  let pass = pass + 1
end

let worst_spread = vecmax(spread)
let worst_ripple = vecmax(ripple)
let average = mean(level)
let spread0 = spread[0]
let spread31 = spread[1]
let ripple0 = ripple[0]
let ripple31 = ripple[1]
let level0 = level[0]
let level31 = level[1]
echo "vrail_spread_mv = $&worst_spread"
echo "vrail_ripple_mv = $&worst_ripple"
echo "vrail_release_v = $&average"
echo "vrail_spread_trim0_mv = $&spread0"
echo "vrail_spread_trim31_mv = $&spread31"
echo "vrail_ripple_trim0_mv = $&ripple0"
echo "vrail_ripple_trim31_mv = $&ripple31"
echo "vrail_release_trim0_v = $&level0"
echo "vrail_release_trim31_v = $&level31"
.endc
.end
