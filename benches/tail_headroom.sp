ring tail headroom and rail load, held and running
.param itail=120u
.param start=0
.param dac=1
.param trim=0
.param trel=3n

.include benches/ring_fixture.sp

* tail copies for vdsat
* Device parameters can't be probed in an extracted ring, so each stage's vdsat is read from a
* copy of its tail here, with the drain following that stage's tail node. The gates follow VBN
* through a source of their own, because on VBN itself their gate capacitance and drain swing
* moved the real tails' bias by 3% of a stage delay at ss, 1.62 V and -40 C.
* Each copy must keep the size of xtail in ring_stage.
bgate copygate 0 v = v(vbn)
bd0 rd0 0 v = v(xdut.xs0.tail)
bd1 rd1 0 v = v(xdut.xs1.tail)
bd2 rd2 0 v = v(xdut.xs2.tail)
bd3 rd3 0 v = v(xdut.xs3.tail)
bd4 rd4 0 v = v(xdut.xs4.tail)
bd5 rd5 0 v = v(xdut.xs5.tail)
bd6 rd6 0 v = v(xdut.xs6.tail)
bd7 rd7 0 v = v(xdut.xs7.tail)
xr0 rd0 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr1 rd1 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr2 rd2 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr3 rd3 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr4 rd4 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr5 rd5 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr6 rd6 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
xr7 rd7 copygate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

.save i(vrail) v(vdd) v(tapp0)
.save v(xdut.xs0.tail) v(xdut.xs1.tail) v(xdut.xs2.tail) v(xdut.xs3.tail)
.save v(xdut.xs4.tail) v(xdut.xs5.tail) v(xdut.xs6.tail) v(xdut.xs7.tail)
.save @m.xr0.msky130_fd_pr__nfet_01v8[vdsat] @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr2.msky130_fd_pr__nfet_01v8[vdsat] @m.xr3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr4.msky130_fd_pr__nfet_01v8[vdsat] @m.xr5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr6.msky130_fd_pr__nfet_01v8[vdsat] @m.xr7.msky130_fd_pr__nfet_01v8[vdsat]

.control
foreach code 0 31
  alterparam trim = $code
  reset
  tran 10p 30n
  set run = $curplot

  * held current before the release at 3 ns
  meas tran held_a avg i(vrail) from=1n to=2.95n

  * two whole periods after the first lap
  let th = 0.5*v(vdd)[0]
  meas tran lap_start when v(tapp0)=$&th rise=2 td=3n
  meas tran lap_end when v(tapp0)=$&th rise=4 td=3n
  let period = (lap_end - lap_start)/2
  meas tran running_a avg i(vrail) from=$&lap_start to=$&lap_end

  * least tail vds - vdsat of each stage
  * Net names are written out in full because signoff maps them to the extracted
  * netlist's names only where they appear literally.
  let headroom0 = v(xdut.xs0.tail) - @m.xr0.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom1 = v(xdut.xs1.tail) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom2 = v(xdut.xs2.tail) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom3 = v(xdut.xs3.tail) - @m.xr3.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom4 = v(xdut.xs4.tail) - @m.xr4.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom5 = v(xdut.xs5.tail) - @m.xr5.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom6 = v(xdut.xs6.tail) - @m.xr6.msky130_fd_pr__nfet_01v8[vdsat]
  let headroom7 = v(xdut.xs7.tail) - @m.xr7.msky130_fd_pr__nfet_01v8[vdsat]
  let least = vector(8)
  foreach stage 0 1 2 3 4 5 6 7
    meas tran least$stage min headroom$stage from=$&lap_start to=$&lap_end
    let least[$stage] = least$stage
  end

  let margin = 1000*vecmin(least)
  let held = -1e6*held_a
  let running = -1e6*running_a
  let step = 100*(running - held)/held
  let delay = 1e12*period/16

  setplot const
  let margin_trim{$code}_mv = {$run}.margin
  let held_trim{$code}_ua = {$run}.held
  let running_trim{$code}_ua = {$run}.running
  let load_step_trim{$code}_pct = {$run}.step
  let stage_delay_trim{$code}_ps = {$run}.delay
end

let margin_mv = min(margin_trim0_mv, margin_trim31_mv)
let load_step_pct = max(abs(load_step_trim0_pct), abs(load_step_trim31_pct))
print margin_mv margin_trim0_mv margin_trim31_mv
print held_trim0_ua running_trim0_ua load_step_trim0_pct held_trim31_ua running_trim31_ua load_step_trim31_pct load_step_pct
print stage_delay_trim0_ps stage_delay_trim31_ps
.endc
.end
