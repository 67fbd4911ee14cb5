.include spice/ring_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vrail railsrc 0 1.45
rrail railsrc vrail 2

* tail and converter bias
ibn vdd vbn {itail/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibc vdd vbc 10u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold lines
vh0 hsrc0 0 pulse({start==0 ? vdd : 0} 0 {trel} 50p 50p 1 2)
vh1 hsrc1 0 pulse({start==1 ? vdd : 0} 0 {trel} 50p 50p 1 2)
vh2 hsrc2 0 pulse({start==2 ? vdd : 0} 0 {trel} 50p 50p 1 2)
rh0 hsrc0 hold0 200
rh1 hsrc1 hold1 200
rh2 hsrc2 hold2 200

xdut hold0 hold1 hold2 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vbn vbc vrail vdd 0 ring_core

* two mux4 data inputs on every tap output
xmp0a tapp0 0 0 0 0 0 0 0 vdd vdd mp0a sky130_fd_sc_hd__mux4_1
xmp0b tapp0 0 0 0 0 0 0 0 vdd vdd mp0b sky130_fd_sc_hd__mux4_1
xmn0a tapn0 0 0 0 0 0 0 0 vdd vdd mn0a sky130_fd_sc_hd__mux4_1
xmn0b tapn0 0 0 0 0 0 0 0 vdd vdd mn0b sky130_fd_sc_hd__mux4_1
xmp1a tapp1 0 0 0 0 0 0 0 vdd vdd mp1a sky130_fd_sc_hd__mux4_1
xmp1b tapp1 0 0 0 0 0 0 0 vdd vdd mp1b sky130_fd_sc_hd__mux4_1
xmn1a tapn1 0 0 0 0 0 0 0 vdd vdd mn1a sky130_fd_sc_hd__mux4_1
xmn1b tapn1 0 0 0 0 0 0 0 vdd vdd mn1b sky130_fd_sc_hd__mux4_1
xmp2a tapp2 0 0 0 0 0 0 0 vdd vdd mp2a sky130_fd_sc_hd__mux4_1
xmp2b tapp2 0 0 0 0 0 0 0 vdd vdd mp2b sky130_fd_sc_hd__mux4_1
xmn2a tapn2 0 0 0 0 0 0 0 vdd vdd mn2a sky130_fd_sc_hd__mux4_1
xmn2b tapn2 0 0 0 0 0 0 0 vdd vdd mn2b sky130_fd_sc_hd__mux4_1
xmp3a tapp3 0 0 0 0 0 0 0 vdd vdd mp3a sky130_fd_sc_hd__mux4_1
xmp3b tapp3 0 0 0 0 0 0 0 vdd vdd mp3b sky130_fd_sc_hd__mux4_1
xmn3a tapn3 0 0 0 0 0 0 0 vdd vdd mn3a sky130_fd_sc_hd__mux4_1
xmn3b tapn3 0 0 0 0 0 0 0 vdd vdd mn3b sky130_fd_sc_hd__mux4_1
