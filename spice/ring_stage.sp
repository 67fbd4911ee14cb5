.subckt ring_stage INP INN OUTP OUTN HOLD VBN VRAIL VSS

* input pair
xinp OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.17 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1.02 um2 for matching, short l for tail headroom at ss
xinn OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.17 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1.02 um2 for matching, short l for tail headroom at ss

* diode loads
xloadp OUTP OUTP VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ swing about 0.75 v at tt, narrower loads swing further and hold worse
xloadn OUTN OUTN VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ swing about 0.75 v at tt, narrower loads swing further and hold worse

* cross-coupled pair
xcrossp OUTP OUTN VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.3 of the loads, no hysteresis
xcrossn OUTN OUTP VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.3 of the loads, no hysteresis

* tail
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four fingers of the 4/0.5 bias diode

* hold switch and its dummy
* The held stage's input sits at VRAIL, so xinp keeps part of the tail current and the held
* OUTP settles somewhat above the normal low level, most at ss. A wider switch holds harder
* but loads OUTP.
xhold OUTP HOLD TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ keeps the tail node near outp when held
xholdd OUTN VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same off capacitance on outn, keeps rise and fall delays equal

.ends ring_stage
