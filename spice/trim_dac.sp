.subckt trim_dac IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBC VBA VDD VSS

* reference
* w=2 l=1 is the 10 uA bias device that the consumers copy
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=1.6 draws 8 uA, which sets the tail near 120 uA at code 16
xrefd PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* ten pmos units, so one unit carries 0.8 uA
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 nf=10 ad=4.35 as=4.35 pd=35.8 ps=35.8

* The tail current is 4 x (25 + TRIM) units. K is the finger count of xfix and
* xfixs, and every branch is built from fingers of the w=1.5 l=2 unit.

* fixed branch, 25 units
xfix FIX PREF VDD VDD sky130_fd_pr__pfet_01v8 w=37.5 l=2 nf=25 ad=10.875 as=10.875 pd=89.5 ps=89.5
* held on so that it drops what a trim switch drops
xfixs VBN VSS FIX VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=25 ad=3.625 as=3.625 pd=39.5 ps=39.5

* binary branches
xb0 B0 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb1 B1 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xb2 B2 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32
xb3 B3 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64
xb4 B4 PREF VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 nf=16 ad=6.96 as=6.96 pd=57.28 ps=57.28

* trim switches
* PMOS with 0.5 um a unit, so every branch drops the same few mV. An NMOS
* switch into the diode at about 0.85 V would lose its overdrive at 1.62 V.
xs0 VBN TRIMB0 B0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 VBN TRIMB1 B1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 VBN TRIMB2 B2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xs3 VBN TRIMB3 B3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xs4 VBN TRIMB4 B4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28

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
* one finger of the ring tail, so each tail is four of these
xvbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* converter and amplifier bias, 12 units each
xpbc VBC PREF VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=12 ad=5.22 as=5.22 pd=42.96 ps=42.96
xvbc VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpba VBA PREF VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=12 ad=5.22 as=5.22 pd=42.96 ps=42.96
xvba VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trim_dac
