.subckt rail_reg VREF SENSE VRAIL VBA VDD VSS

* feedback divider
* 11 equal units above the tap and 18 below give 0.9/1.45, and l=9 draws about 5 uA
xrt1 SENSE T1 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt2 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt3 T2 T3 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt4 T3 T4 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt5 T4 T5 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt6 T5 T6 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt7 T6 T7 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt8 T7 T8 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt9 T8 T9 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt10 T9 T10 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrt11 T10 FB VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb1 FB B1 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb2 B1 B2 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb3 B2 B3 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb4 B3 B4 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb5 B4 B5 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb6 B5 B6 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb7 B6 B7 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb8 B7 B8 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb9 B8 B9 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb10 B9 B10 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb11 B10 B11 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb12 B11 B12 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb13 B12 B13 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb14 B13 B14 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb15 B14 B15 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb16 B15 B16 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb17 B16 B17 VSS sky130_fd_pr__res_high_po_0p35 l=9
xrb18 B17 VSS VSS sky130_fd_pr__res_high_po_0p35 l=9

* input pair
* w=8 l=2 for offset and first-stage gain, feedback on the diode side
xinf MIR FB TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinr GATE VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
* lvt keeps the pair in saturation at 1.62 V and -40 C
xmir MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout GATE MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 10 uA copied from vba
xtail TAIL VBA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
* At ss, 1.62 V and -40 C it is in triode with 0.17 V across it. The lvt device at
* w=200 still passes the full load with its gate near 0.67 V, so the first stage
* stays in saturation. A standard pfet of the same size carries about an eighth as much.
xpass VRAIL GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* miller compensation
* about 1.8 pF, with 2 kOhm that puts the zero in the left half plane near 45 MHz
xcc GATE CZ sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz CZ VRAIL VSS sky130_fd_pr__res_high_po_0p35 l=1

* rail decoupling
* About 20 pF. The phase margin does not need it, but the load step at each
* release and hold of the ring needs it to stay inside the 20 mV ripple budget.
xcl VRAIL VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends rail_reg
