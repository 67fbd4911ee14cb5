.subckt trim_dac IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBC VBA VDD VSS

* reference
* l=4 because the copy's drain follows VDD: at l=1 the tail moved 5% from 1.62 V to 1.98 V
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* w=8.17 draws 10.3 uA
xrefd PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8.17 l=4 ad=2.37 as=2.37 pd=16.92 ps=16.92
* ten pmos units, so one unit carries 1.03 uA
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 nf=10 ad=4.35 as=4.35 pd=35.8 ps=35.8

* The tail current is 100/37.8 x (26 + TRIM) units of two 1.03 uA fingers, 142 to 311 uA.
* K is half the finger count of xfix and xfixs, and every branch is built from pairs of the
* w=1.5 l=2 finger. The range follows the drawn ring at 1.8 V and 27 C. ff needs about
* 161 uA for 150 ps, at code 3, and ss about 289 uA, at code 27. K = 26 keeps one code
* within 2.5% of step at ff.

* fixed branch, 26 units
xfix FIX PREF VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=2 nf=52 ad=22.62 as=22.62 pd=186.16 ps=186.16
* held on so that it drops what a trim switch drops
xfixs VBN VSS FIX VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=52 ad=7.54 as=7.54 pd=82.16 ps=82.16

* binary branches
xb0 B0 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xb1 B1 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32
xb2 B2 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64
xb3 B3 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=16 ad=6.96 as=6.96 pd=57.28 ps=57.28
xb4 B4 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=32 ad=13.92 as=13.92 pd=114.56 ps=114.56

* trim switches
* PMOS with 0.5 um a finger, so every branch drops the same few mV. An NMOS
* switch into the diode at about 0.85 V would lose its overdrive at 1.62 V.
xs0 VBN TRIMB0 B0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs1 VBN TRIMB1 B1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs2 VBN TRIMB2 B2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xs3 VBN TRIMB3 B3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xs4 VBN TRIMB4 B4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56

* bit inverters
xi0n TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail bias
* each tail carries 100/37.8 of the diode current, which sets the step a code without
* moving the 1.03 uA unit that the converter and amplifier bias share
* The diode carries 54 to 117 uA. At half that, the running tails' drain swing pulled VBN
* through their gate-drain capacitance and the diode took tens of ns to restore it, which
* bowed the widths of one pulse by 0.5 LSB at every corner.
xvbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=37.8 l=0.5 nf=10 ad=6.029 as=6.029 pd=44.77 ps=44.77

* converter and amplifier bias, 10 units each, 10.3 uA
xpbc VBC PREF VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 nf=10 ad=4.35 as=4.35 pd=35.8 ps=35.8
xvbc VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=3.45 l=3 ad=1 as=1 pd=7.48 ps=7.48 $ as long as the converter tails (10/3), so that their 2.9 ratio holds at every corner
xpba VBA PREF VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 nf=10 ad=4.35 as=4.35 pd=35.8 ps=35.8
xvba VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trim_dac
