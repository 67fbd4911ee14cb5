device probe
vd d 0 0.8
vg g 0 1.45
vs s 0 0.45
vdp dp 0 0.75
vgp gp 0 0.75
vsp sp 0 1.45
x1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
vd3 d3 0 0.8
vdp4 dp4 0 0.75
x3 d3 g s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
x4 dp4 gp sp sp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.control
op
print i(vd) i(vd3) i(vdp) i(vdp4)
.endc
.end
