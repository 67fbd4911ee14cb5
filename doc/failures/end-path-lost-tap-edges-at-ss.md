# End path lost every tap edge after the first at ss

With the kit cells of edge_path simulated as Magic extracts them from the kit's layouts, with their junction areas and the wiring inside each cell, the end flop's clock at ss (1.62 V, −40 C) rose once after the release and stayed high. The edge_clock bench (commit 956a305, edge path alone, taps at the ring's own half period through 300 Ohm with 150 ps edges) missed 16 of 16 edges at ss, with no whole clock phase, and missed none at tt, where the narrowest clock phase was 870 ps. The function bench at ss on commit 0476f66 (the same edge path, whole circuit, extracted ring) ended the code-1 pulse and then no other: the code-4 pulse never ended, armed never cleared, and every later period had no pulse, 17 bad periods of 21. With the kit's own SPICE netlists of the cells, which carry no junction areas and no internal wiring, every bench had passed.

## Cause

mux4_2 and mux2_2 pass a tap through a three-state stage whose pull-up is two hvt PMOS in series, then a transmission gate and an output inverter. At ss and −40 C the extracted junctions and wiring slow the rise of those inner nodes, so the output falls about 1 ns after its input and rises about 0.25 to 0.38 ns after it. With the taps at 1.32 ns a phase and the extracted cells (cell-level run at ss, 1.62 V, −40 C, the other taps toggling a step apart), the low phase was 0.61 ns after mux4_2 and 0.22 ns after mux2_2, and clkdlybuf4s50_1 passed none of it. The kit netlists gave 0.69 ns after both muxes and an end clock that followed every edge. The kit's Liberty at ss, −40 C and 1.60 V shows the same asymmetry, but the flow times setup, hold and recovery and no pulse width on this path.

## Fix

Each edge mux is now a tree of seven mux2i_2 and a clkinv_1. Every tap edge meets a two-NMOS pull-down and a two-PMOS pull-up in turn, so the two asymmetries cancel stage by stage. At the ring's own half period the end clock keeps a narrowest phase of 1.19 ns at ss, 1.16 ns at tt and 1.05 ns at ff on the extracted cells (edge_clock bench), against the 0.55 ns that the kit's flop needs at its slow library. The edge_clock bench and its rows end_clock_edges and end_clock_phase stay as the project's rows.

Attempts and side effects, all on the routed flow (slow and fast libraries, 5% derate):

| Tree and clock cells | Finding |
|---|---|
| mux2i_1 tree, clkinv_1, clkdlybuf4s50_1 | end mux spread 47.7 ps (limit 30): the A1 input of mux2i_1 rises 24 to 35 ps later than A0 at the slow library, at two levels |
| mux2i_2 tree, second-level muxes beside the last in one row | spread 31.8 ps and start against end 50.4 ps: the second level's rising output slows about 20 ps a fF, and the p and n branches had unequal wires |
| the same, second-level muxes one row either side of the last | spread 21.8 ps, start against end 24.9 ps |
| clkdlybuf4s50_1 alone, then with clkbuf_1 | setup slack −0.16 and −0.02 ns at the slow library |
| two clkdlybuf4s50_1 | hold slack on the rising match 0.11 ns at the slow library |
| clkdlybuf4s50_1 and clkdlybuf4s25_1 (kept) | setup slack on the falling match 0.30 ns and hold slack on the rising match 0.51 ns at the slow library |

The end flop takes its match from the other polarity's counter half a ring period ahead, and its clock comes about 1.8 ns after its tap edge at ss. The whole-circuit benches ran the control through d_cosim with a 1 ps output delay, while the routed control raises the match about 1.1 ns after its clock at the slow library. With clkdlybuf4s50_1 and clkdlybuf4s25_1 the whole circuit at ss ended code 64 a ring period early (18.69 ns against 21.2 ns in the model bench), because the end flop took the match on the edge before its own. The benches now give the cosimulated control the routed control's answer as its output delay: the mean delay from a hit flop's clock pin to the rise of the end flop's D, 1.07 ns at the slow library, 0.34 ns at the fast one and 0.44 ns at the typical one (flow/control_answer.txt, written by the flow bench, which fails when its route no longer matches the file).

The longer paths moved four other things. The model's end flop dropped its answer when the end tap's next edge came before the answer reached PWM, which a 2.6 ns end path does at the faster trim codes, so a hit now holds until armed falls. The model bench's run ended 5 ns after the last CLKIN, before PWM rose at ss (6.3 ns after CLKIN), so it now ends at 8 ns. The release benches' hold driver stops the ring 2.03 ns after the end edge, as the edge path does at tt, and the release widths allow the TAPP0 rise that comes while the stop is on its way. The model's edge-path block run spaces its cases 9 ns apart, because the stop path grew to 3.9 ns at ss.
