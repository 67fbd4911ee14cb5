.subckt tap_conv INP INN TAPP TAPN VBC VDD VSS

* amplifier for tapp
xpa1 MIRA INP TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate loads the ring
xpa2 OUTA INN TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate loads the ring
xma1 MIRA MIRA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, fast mirror at the tail's 30 ua
xma2 OUTA MIRA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, fast mirror at the tail's 30 ua
xta TAILA VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 ua from the 3.45/3 bias diode at 10.3 ua; long, because the tails' mismatch sets how far the eight tap delays spread at ss; 13/4 slows the first lap's steps after a release

* amplifier for tapn
xpb1 MIRB INN TAILB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate loads the ring
xpb2 OUTB INP TAILB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate loads the ring
xmb1 MIRB MIRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, fast mirror at the tail's 30 ua
xmb2 OUTB MIRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, fast mirror at the tail's 30 ua
xtb TAILB VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 ua from the 3.45/3 bias diode at 10.3 ua; long, because the tails' mismatch sets how far the eight tap delays spread at ss; 13/4 slows the first lap's steps after a release

* output buffers
xia1 MIDA OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the amplifier output
xia2 MIDA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the amplifier output
xia3 TAPP MIDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two mux2i inputs, a clock buffer and wire
xia4 TAPP MIDA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two mux2i inputs, a clock buffer and wire
xib1 MIDB OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the amplifier output
xib2 MIDB OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the amplifier output
xib3 TAPN MIDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two mux2i inputs, a clock buffer and wire
xib4 TAPN MIDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two mux2i inputs, a clock buffer and wire

.ends tap_conv
