.include spice/ring_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vrail railsrc 0 1.45
rrail railsrc vrail 2

* tail and converter bias
* trim_dac is always present. With dac=0 its reference is off and its own diodes take
* the ideal currents, so the tail is exactly itail. With dac=1 it runs from IREF at code trim.
* ibn must follow the width ratio of the ring tail to the bias diode in trim_dac.
iref vdd iref {dac == 1 ? 10u : 0}
vt0 t0 0 {dac == 1 ? vdd*(trim - 2*floor(trim/2)) : 0}
vt1 t1 0 {dac == 1 ? vdd*(floor(trim/2) - 2*floor(trim/4)) : 0}
vt2 t2 0 {dac == 1 ? vdd*(floor(trim/4) - 2*floor(trim/8)) : 0}
vt3 t3 0 {dac == 1 ? vdd*(floor(trim/8) - 2*floor(trim/16)) : 0}
vt4 t4 0 {dac == 1 ? vdd*floor(trim/16) : 0}
xdac iref t0 t1 t2 t3 t4 vbn vbc vba vdd 0 trim_dac
ibn vdd vbn {dac == 1 ? 0 : itail*37.8/100}
ibc vdd vbc {dac == 1 ? 0 : 10u}

* hold lines
vh0 hsrc0 0 pulse({start==0 ? vdd : 0} 0 {trel} 50p 50p 1 2)
vh1 hsrc1 0 pulse({start==1 ? vdd : 0} 0 {trel} 50p 50p 1 2)
vh2 hsrc2 0 pulse({start==2 ? vdd : 0} 0 {trel} 50p 50p 1 2)
rh0 hsrc0 hold0 200
rh1 hsrc1 hold1 200
rh2 hsrc2 hold2 200

xdut hold0 hold1 hold2 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vbn vbc vrail vdd 0 ring_core

* two mux2i data inputs on every tap output
xmp0a tapp0 0 0 0 0 vdd vdd mp0a sky130_fd_sc_hd__mux2i_2
xmp0b tapp0 0 0 0 0 vdd vdd mp0b sky130_fd_sc_hd__mux2i_2
xmn0a tapn0 0 0 0 0 vdd vdd mn0a sky130_fd_sc_hd__mux2i_2
xmn0b tapn0 0 0 0 0 vdd vdd mn0b sky130_fd_sc_hd__mux2i_2
xmp1a tapp1 0 0 0 0 vdd vdd mp1a sky130_fd_sc_hd__mux2i_2
xmp1b tapp1 0 0 0 0 vdd vdd mp1b sky130_fd_sc_hd__mux2i_2
xmn1a tapn1 0 0 0 0 vdd vdd mn1a sky130_fd_sc_hd__mux2i_2
xmn1b tapn1 0 0 0 0 vdd vdd mn1b sky130_fd_sc_hd__mux2i_2
xmp2a tapp2 0 0 0 0 vdd vdd mp2a sky130_fd_sc_hd__mux2i_2
xmp2b tapp2 0 0 0 0 vdd vdd mp2b sky130_fd_sc_hd__mux2i_2
xmn2a tapn2 0 0 0 0 vdd vdd mn2a sky130_fd_sc_hd__mux2i_2
xmn2b tapn2 0 0 0 0 vdd vdd mn2b sky130_fd_sc_hd__mux2i_2
xmp3a tapp3 0 0 0 0 vdd vdd mp3a sky130_fd_sc_hd__mux2i_2
xmp3b tapp3 0 0 0 0 vdd vdd mp3b sky130_fd_sc_hd__mux2i_2
xmn3a tapn3 0 0 0 0 vdd vdd mn3a sky130_fd_sc_hd__mux2i_2
xmn3b tapn3 0 0 0 0 vdd vdd mn3b sky130_fd_sc_hd__mux2i_2
