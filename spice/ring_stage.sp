.subckt ring_stage INP INN OUTP OUTN HOLD VBN VRAIL VSS

* input pair
xinp OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.15 nf=2 ad=1.122 as=1.615 pd=7.46 ps=11.15 $ 1.02 um2 for matching, shortest l for the lowest vgs at ss
xinn OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.15 nf=2 ad=1.122 as=1.615 pd=7.46 ps=11.15 $ 1.02 um2 for matching, shortest l for the lowest vgs at ss

* diode loads
xloadp OUTP OUTP VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ swing about 0.75 v at tt, narrower loads swing further and hold worse
xloadn OUTN OUTN VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ swing about 0.75 v at tt, narrower loads swing further and hold worse

* cross-coupled pair
xcrossp OUTP OUTN VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.464 pd=6.98 ps=3.49 $ 0.4 of the loads: the least current for 150 ps at 10 fF of wiring at ss, still no hysteresis
xcrossn OUTN OUTP VRAIL VRAIL sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.464 pd=6.98 ps=3.49 $ 0.4 of the loads: the least current for 150 ps at 10 fF of wiring at ss, still no hysteresis

* tail
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54 $ w/l 200 for a low vdsat, and its drain capacitance keeps the tail node from dipping as far at the crossings

* hold switch and its dummy
* The held stage's input is high, so xinp in triode competes with xhold for the tail current
* and the held OUTP sits only a little below OUTN. The switch must conduct better than xinp at
* every corner, which is why it is lvt: a regular nfet of the same width lets the held ring
* drift at ff and 1.62 V.
xhold OUTP HOLD TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 $ narrowest that still holds at ss and ff
xholdd OUTN VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 $ same off capacitance on outn, keeps rise and fall delays equal

.ends ring_stage
