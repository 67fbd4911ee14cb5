trim dac and rail regulator at dc
.include $ROOT/spice/ring_core.sp

* supplies and references
vdd vdd 0 {vdd}
edac vdddac 0 vdd 0 1
ereg vddreg 0 vdd 0 1
vrefs vrefs 0 0.9
rref vrefs vref 1k
iref vdddac iref 10u

* trim pins decoded from a swept code, each at 0 or the supply
vcode code 0 31
bt0 t0 0 v = v(vdd)*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
bt1 t1 0 v = v(vdd)*(floor(v(code)/2+0.25) - 2*floor(floor(v(code)/2+0.25)/2))
bt2 t2 0 v = v(vdd)*(floor(v(code)/4+0.125) - 2*floor(floor(v(code)/4+0.125)/2))
bt3 t3 0 v = v(vdd)*(floor(v(code)/8+0.0625) - 2*floor(floor(v(code)/8+0.0625)/2))
bt4 t4 0 v = v(vdd)*(floor(v(code)/16+0.03125) - 2*floor(floor(v(code)/16+0.03125)/2))

xdac iref t0 t1 t2 t3 t4 vbn vbc vba vdddac 0 trim_dac
xreg vref regout regout vba vddreg 0 rail_reg
vload regout vrail 0
xring vdd 0 0 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vbn vbc vrail vdd 0 ring_core

* copy of one ring tail at its working drain voltage
vtail tail 0 0.3
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

.control
* every trim code at the corner supply
dc vcode 0 31 1
let tail = -i(vtail)
let step = 100*(tail[1,31] - tail[0,30])/tail[0,30]
let step_max = vecmax(step)
let step_min = vecmin(step)
let tail0 = tail[0]*1e6
let tail16 = tail[16]*1e6
let tail31 = tail[31]*1e6
let dac_ua = -1e6*i(edac)[16] - 10
let amp_ua = 1e6*(-i(ereg)[16] - i(vload)[16])
let load_ma = 1e3*i(vload)[31]
let rail0 = v(vrail)[0]
let rail31 = v(vrail)[31]
let load_reg = 1000*(rail31 - rail0)
set rail0 = "$&rail0"
set rail31 = "$&rail31"
echo "tail_trim0_ua = $&tail0"
echo "tail_trim16_ua = $&tail16"
echo "tail_trim31_ua = $&tail31"
echo "dac_step_max_pct = $&step_max"
echo "dac_step_min_pct = $&step_min"
echo "dac_supply_ua = $&dac_ua"
echo "amp_divider_ua = $&amp_ua"
echo "load_trim31_ma = $&load_ma"
echo "vrail_trim0_v = $&rail0"
echo "vrail_trim31_v = $&rail31"
echo "load_regulation_mv = $&load_reg"

* full load at both ends of the supply range
alter vcode dc = 31
dc vdd 1.62 1.98 0.36
let rail_low = v(vrail)[0]
let rail_high = v(vrail)[1]
let line_reg = 1000*(rail_high - rail_low)
let gate_low = v(xreg.gate)[0]
let rails = vector(4)
let rails[0] = $rail0
let rails[1] = $rail31
let rails[2] = rail_low
let rails[3] = rail_high
let error = 1000*vecmax(abs(rails - 1.45))
echo "vrail_1v62_v = $&rail_low"
echo "vrail_1v98_v = $&rail_high"
echo "line_regulation_mv = $&line_reg"
echo "vrail_error_mv = $&error"
echo "pass_gate_1v62_v = $&gate_low"
.endc
.end
