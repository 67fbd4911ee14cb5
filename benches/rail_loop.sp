rail regulator loop gain with the held ring as load
.include $ROOT/spice/ring_core.sp

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.9
rref vrefs vref 1k
iref vdd iref 10u

* trim lines, set for each code below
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
* the trim lines follow VDD, bit 4 first, in both loops below
op
set supply = "$&v(vdd)"

* at the corner's own supply and temperature, TRIM 0 and 31
set worst = 180
foreach code 0 31
  let rest = $code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let b = floor(rest/weight)
    let rest = rest - b*weight
    let level = b*$supply
    alter vt$bit dc = $&level
  end
  op
  set rail_trim$code = "$&v(vrail)"
  ac dec 20 10 10g
  let loop = -v(vrail)/v(sense)
  let gain = db(loop)
  let margin = 180 + cph(loop)*180/pi
  meas ac unity_hz when gain=0
  meas ac margin_deg find margin at=unity_hz
  let ugf = unity_hz/1e6
  let dc = gain[0]
  set pm_trim$code = "$&margin_deg"
  set ugf_trim$code = "$&ugf"
  set dc_trim$code = "$&dc"
  if margin_deg < $worst
    set worst = "$&margin_deg"
  end
end
echo "phase_margin_deg = $worst"
echo "pm_trim0_deg = $pm_trim0"
echo "pm_trim31_deg = $pm_trim31"
echo "ugf_trim0_mhz = $ugf_trim0"
echo "ugf_trim31_mhz = $ugf_trim31"
echo "dc_gain_trim0_db = $dc_trim0"
echo "dc_gain_trim31_db = $dc_trim31"
echo "vrail_trim0_v = $rail_trim0"
echo "vrail_trim31_v = $rail_trim31"

* every crossing of the supply and temperature ranges on this process
* The deck sets its own supply and temperature. The codes are 0 and 31, and the production
* codes that the trim bench and the model's trim task pick at 1.8 V and 27 C on the three
* processes (13 at tt, 28 at ss, 3 at ff, and 29 at ss on earlier runs); a deck can't tell
* its process, so each process takes all of them.
set cross_worst = 180
foreach tc -40 125
  foreach supply 1.62 1.98
    foreach code 0 3 13 28 29 31
      reset
      option temp = $tc
      alter vdd dc = $supply
      let rest = $code
      foreach bit 4 3 2 1 0
        let weight = 2^$bit
        let b = floor(rest/weight)
        let rest = rest - b*weight
        let level = b*$supply
        alter vt$bit dc = $&level
      end
      op
      ac dec 20 10 10g
      let loop = -v(vrail)/v(sense)
      let gain = db(loop)
      let margin = 180 + cph(loop)*180/pi
      meas ac unity_hz when gain=0
      meas ac margin_deg find margin at=unity_hz
      let ugf = unity_hz/1e6
      let dc = gain[0]
      echo "crossing $supply V $tc C TRIM $code: margin $&margin_deg deg at $&ugf MHz, loop gain at dc $&dc dB"
      if margin_deg < $cross_worst
        set cross_worst = "$&margin_deg"
        set cross_temp = $tc
        set cross_vdd = $supply
        set cross_trim = $code
        set cross_ugf = "$&ugf"
      end
    end
  end
end
echo "crossing_margin_deg = $cross_worst"
echo "crossing_worst_vdd_v = $cross_vdd"
echo "crossing_worst_temp_c = $cross_temp"
echo "crossing_worst_trim = $cross_trim"
echo "crossing_worst_ugf_mhz = $cross_ugf"
.endc
.end
