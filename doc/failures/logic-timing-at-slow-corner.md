# Logic timing at the slow corner

The first routed logic missed setup by 2.34 ns at the slow library (ss, 1.60 V, −40 C) and failed both edge-path budgets there: the start path differed from the end path by 206 ps (budget 50 ps) and the eight end-mux inputs spread by 30.6 ps (budget 30 ps). The match into the end flop has half a ring period (1.2 ns) from the other-polarity edge that registers it, and it took about 4.2 ns: 0.9 ns through the control's clock mux on the end tap, 0.65 ns of clock tree, 0.85 ns clock to Q, 1.4 ns of compare, select and buffer, and 0.35 ns of setup. The path difference sat in the cells. PWM fell through the inverted input of and4b and rose through a plain one, the output buffer's fall was slower than its rise, and the end flop also drove armed_reset.

The control now has a pair of counters on every tap, clocked from a buffered copy of the tap, so no clock passes a mux. Each compares its state with the target bit by bit one edge ahead, and only the end tap's pair can match, so the match is an OR of registered bits. The counters reset to all zeros with XNOR feedback, because a set-type flop was 1.45 ns clock to Q at slow. In edge_path both pulse flops are the same cell behind identical delay buffers, PWM is a NAND of the start flop, armed and the end flop's inverted output followed by an inverter sized for equal edges, and code 0 keeps the start flop clear in place of a fourth gate input. The muxes are mux4_2 and mux2_2, whose inputs differ by 10 ps.

The flow bench in the .ci/run of commit 0f4c1b3 then gave 0.041 ns of slow setup slack, 0.130 ns at the fast corner, 21.7 ps of end-mux spread and 26.7 ps between start and end path, and reset-removal margins of 0.84 ns (slow, budget 0.3 ns) and 0.46 ns (fast) with the first-edge figures of flow/first_edge.tcl. The eight counters raise the logic power from 1.05 mW to 3.24 mW (OpenSTA, typical library, taps toggling without a break). The slow setup slack is thin.
