rail output impedance and supply gain with the held ring as load
.include $ROOT/spice/ring_core.sp

.param trim=31

* supplies and references
vdd vdd 0 dc {vdd} ac 1
vrefs vrefs 0 0.9
rref vrefs vref 1k
iref vdd iref 10u

vt0 t0 0 {vdd*(trim - 2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vt4 t4 0 {vdd*floor(trim/16)}

xdac iref t0 t1 t2 t3 t4 vbn vbc vba vdd 0 trim_dac
xreg vref vrail vrail vba vdd 0 rail_reg
xring vdd 0 0 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vbn vbc vrail vdd 0 ring_core

* test current into the rail
iload vrail 0 dc 0 ac 0

.control
op

* VRAIL for 1 V on VDD, in dB
ac dec 10 1k 1g
let supply_db = db(v(vrail))
meas ac supply_1mhz_db find supply_db at=1e6
meas ac supply_10mhz_db find supply_db at=1e7
meas ac supply_100mhz_db find supply_db at=1e8
meas ac supply_peak_db max supply_db

* VRAIL for 1 A drawn from it, in Ohm
alter vdd ac = 0
alter iload ac = 1
ac dec 10 1k 1g
let impedance = mag(v(vrail))
meas ac impedance_1mhz find impedance at=1e6
meas ac impedance_10mhz find impedance at=1e7
meas ac impedance_30mhz find impedance at=3e7
meas ac impedance_100mhz find impedance at=1e8
meas ac impedance_peak max impedance
.endc
.end
