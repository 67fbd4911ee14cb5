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

* feed-forward capacitor across the upper divider
* About 0.05 pF. Without it the divider's resistance, with the input pair's gate and the
* resistors' own capacitance, puts a pole near 18 MHz in the feedback, which took about 40
* degrees at the loop's crossover with slow silicon at 1.98 V and -40 C. This size holds the
* divider's lag there to at most 10 degrees and leaves the crossover at ss, 1.62 V and -40 C,
* where the rail's memory of the previous period is judged, within 2% of its value without it.
* A larger one makes the divider flat (0.13 pF) but raises that crossover, and the faster loop
* left code 255 after a short hold further from code 255 after a long one.
xcff SENSE FB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input pair
* 82 uA of tail puts the loop at 11 to 14 MHz at the sign-off corners; against 40 uA it
* shortened the rail's memory at ss by a quarter. l=1 keeps about 45 dB of dc gain at ff and
* 125 C
xinf MIR FB TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinr GATE VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
* lvt and wide, so that its vsg sits near the pass device's and the rail stays within 6 mV
* of 1.45 V at every corner down to 1.62 V
xmir MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xout GATE MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail, eight copies of the vba diode
xtail TAIL VBA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pass device
* At ss, 1.62 V and -40 C it is in triode with 0.17 V across it. Its gm sets the rail
* impedance above the loop's crossover. A wider or shorter device sits so deep in
* subthreshold at ff and 125 C that the amplifier output runs out of room and the loop
* gain falls to about 22 dB.
xpass VRAIL GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* miller compensation
* About 3.5 pF, with about 4 kOhm that puts the zero near 11 MHz. A larger capacitor with a
* faster amplifier kept more margin but left a tail of several mV over hundreds of ns. A larger
* capacitor or a smaller resistor alone buys margin at 1.98 V only by slowing the loop at ss
* and 1.62 V, where the rail's memory of the previous period is judged.
xcc GATE CZ sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xrz CZ VRAIL VSS sky130_fd_pr__res_high_po_0p35 l=3

* rail decoupling
* About 80 pF, two mim layers stacked over two 100 x 100 um footprints. The charge that the
* ring takes or returns at each hold and release must have settled within the shortest hold,
* about 5 ns. Near 20 pF is the worst size: the time constant with the pass device's 1/gm
* is then close to that hold.
xcl1 VRAIL VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcl2 VRAIL VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcl3 VRAIL VSS sky130_fd_pr__cap_mim_m3_2 w=100 l=100
xcl4 VRAIL VSS sky130_fd_pr__cap_mim_m3_2 w=100 l=100

.ends rail_reg
