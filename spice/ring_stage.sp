.subckt ring_stage INP INN OUTP OUTN HOLD VBN VRAIL VSS

* input pair
xinp OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xinn OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* diode loads
xloadp OUTP OUTP VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xloadn OUTN OUTN VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cross-coupled pair
xcrossp OUTP OUTN VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcrossn OUTN OUTP VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38

* tail
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* hold switch and its dummy
xhold OUTP HOLD TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xholdd OUTN VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

.ends ring_stage
