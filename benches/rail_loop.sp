rail regulator loop gain with the held ring as load
.include $ROOT/spice/ring_core.sp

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

xdac iref t0 t1 t2 t3 t4 vbn vbc vba vdd 0 trim_dac
xreg vref sense vrail vba vdd 0 rail_reg
xring vdd 0 0 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vbn vbc vrail vdd 0 ring_core

* loop break at the sense pin, closed at dc and driven at ac
lbreak vrail sense 1k
cbreak drive sense 1
vdrive drive 0 dc 0 ac 1

.control
op
let high = v(vdd)
set high = "$&high"
set rail_trim0 = "$&v(vrail)"

ac dec 20 10 10g
let loop = -v(vrail)/v(sense)
let gain = db(loop)
let margin = 180 + cph(loop)*180/pi
meas ac unity_hz when gain=0
meas ac margin_deg find margin at=unity_hz
let dc = gain[0]
set pm_trim0 = "$&margin_deg"
set ugf_trim0 = "$&unity_hz"
set dc_trim0 = "$&dc"

alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
op
set rail_trim31 = "$&v(vrail)"

ac dec 20 10 10g
let loop = -v(vrail)/v(sense)
let gain = db(loop)
let margin = 180 + cph(loop)*180/pi
meas ac unity_hz when gain=0
meas ac margin_deg find margin at=unity_hz
let dc = gain[0]
set pm_trim31 = "$&margin_deg"
set ugf_trim31 = "$&unity_hz"
set dc_trim31 = "$&dc"

* worst of the two codes
let worst = margin_deg
if $pm_trim0 < margin_deg
  let worst = $pm_trim0
end
let ugf0 = $ugf_trim0/1e6
let ugf31 = $ugf_trim31/1e6
echo "phase_margin_deg = $&worst"
echo "pm_trim0_deg = $pm_trim0"
echo "pm_trim31_deg = $pm_trim31"
echo "ugf_trim0_mhz = $&ugf0"
echo "ugf_trim31_mhz = $&ugf31"
echo "dc_gain_trim0_db = $dc_trim0"
echo "dc_gain_trim31_db = $dc_trim31"
echo "vrail_trim0_v = $rail_trim0"
echo "vrail_trim31_v = $rail_trim31"
.endc
.end
