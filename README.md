# dalpwm

dalpwm is a SKY130 hard macro: an 8-bit digital pulse-width modulator with a trimmed 300 ps step, for the digital loop of a buck converter. A fully differential ring of eight delay stages is held still between pulses and released at the start of every 10 MHz CLKIN period at one of three start stages, drawn at random each period, so the stage-delay mismatch seen by a code is averaged over time (dynamic element matching). PWM opens on the released stage's own first edge. It closes on an edge of one of four ring taps, whose choice gives the two low bits, after a carry-free count of half ring periods, which gives the upper six. The technique follows "Digital PWM Generation Circuit Using a Ring Oscillator" (Gunma University and Toshiba LSI System Support, 2008), sections on the ring oscillator part and its dynamic matching.

```
            VREF ──► rail_reg ──► VRAIL (1.45 V)
                                    │
 IREF ──► trim_dac ── VBN ──► ring_core: 8 x ring_stage ──► 4 x tap_conv ──► TAPP[3:0], TAPN[3:0]
 TRIM[4:0]    └────── VBC ──►           (on the odd stages)                         │
                                  ▲ HOLD[2:0]                                       ▼
                                  │                          edge_path (kit cells): start and end
 CLKIN, RESETB ──────────────────►├──────────────────────────  edge muxes, start, end and armed
                                  │                            flops, PWM gate, HOLD drivers ──► PWM
 CODE[7:0], START_FORCE, ────► dalpwm_control: LFSR start draw, tap decode, counters, match
 START_SEL[1:0]                  (d_cosim and Verilator in the benches)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit b2dacda on 2026-12-26, with an empty HOME and nothing beside the clone (so signoff's lock check had no lock to compare and said N/A; `signoff lock` in the working tree passes). It ran `signoff run` on signoff/dalpwm.toml (SIGNOFF OPEN) and on signoff/ring.toml (SIGNOFF OPEN, only equivalent_wiring open), and took 4658 s of wall time on 8 cores. ring_core is simulated from its C-only extraction in every bench, and trim_dac and rail_reg from their schematics, so "extracted" means the whole circuit, or dalpwm_core for the release benches and the rail decks, on the extracted ring. The transistor view of edge_path takes its kit cells as Magic extracts them from the kit's layouts, with their junction areas and inner wiring, and carries the routed wire of every net from the flow (flow/edge_wires.txt), in the whole circuit and in the model's block runs alike. The cosimulated control answers after the routed control's delay (flow/control_answer.txt). The fine bench alone runs the ring's schematic, as its row asks. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C). The trim bench runs the tester's procedure (its search on dalpwm_core releases, its figure from codes 8 and 200 on the whole circuit) and picks TRIM 13, 28 and 3. Every other bench takes its code from the model's trim task and gets the same codes.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function_corners (bad periods), extracted | 0 | 0 | 0 | 0 | met |
| linearity_tt, linearity_corners (LSB), extracted | 0.5 at tt, 1 at every corner | 0.129 | 0.236 | 0.294 | met |
| step_trimmed (ps), extracted | 288 to 312 | 302.6 | 301.1 | 303.6 | met |
| step_supply (%), −40 C / 125 C, extracted, release bench | 3 | 1.96 / 1.19 | 1.49 / 1.13 | 1.92 / 1.26 | met |
| ring_step_supply (%), ring_core alone, extracted | 3 | at most 1.80 | | | met |
| rail_phase_margin (deg) | 55 | 76.2 | 87.5 | 71.0 | met |
| rail_phase_margin_crossings (deg), own row, worst of 1.62 / 1.98 V and −40 / 125 C at TRIM 0, 31 and the production codes | 55 | 75.0 | 79.0 | 71.0 | met |
| analog_power (mW), extracted, dalpwm_core | 4 | 3.79 | | | met |
| dnl (LSB), model, 30 samples | 0.5 | 0.113 | 0.206 | 0.122 | met |
| dnl_ss_samples (LSB), own row, model, 60 samples at ss | 0.5 | | 0.217 | | met |
| monotonic (codes), model, 30 samples | 0 | 0 | 0 | 0 | met |
| model_agreement (LSB), model against extracted | 0.5 | 0.279 | 0.142 | 0.378 | met |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, slack at least 0 | 0, 0.120 ns, 0.118 ns | | | met |
| logic_power (mW), stretch, OpenSTA, activity of a code-128 period (running fraction 0.394) | reported | 1.92 | | | printed |
| end_clock_edges (missed edges), own row, edge path alone | 0 | 0 | 0 | 0 | met |
| end_clock_phase (ps), own row, edge path alone | at least 550 | 1162 | 1192 | 1048 | met |
| equivalent_wiring (fF), own row, extracted | 10 | 10.26 | | | missed |
| stage_hysteresis (mV), own row, schematic stage | 1 | 0 | 0 | 0 | met |
| history_width (LSB), own row | 0.1 | 0.053 | 0.585 | 0.027 | ss missed |
| history_rail (mV), own row | 1 | 0.63 | 8.47 | 0.84 | ss missed |
| tail_headroom (mV), own row | at least 50 | 37.5 | −25.4 | 160.2 | missed at tt and ss |
| rail_history_spread (mV), own row | 1 | 3.49 | 6.21 | 3.70 | missed |
| rail_supply_step (mV), own row, 100 mV VDD step in 2 ns | 10 | 54.6 | 56.1 | 53.8 | missed |
| rail_startup_level (V), own row | 1.44 to 1.46 | 1.4498 | 1.4495 | 1.4500 | met |
| rail_startup_ring (edges), own row | at least 4 | 9 | 7 | 11 | met |
| step_temperature (%), stretch, extracted, release bench | 20 | 9.3 | 10.3 | 9.8 | met |
| fine_step_error (LSB, 3 sigma of 30 samples), stretch, schematic | 0.25 | 0.234 | | | met |
| ring_core DRC, LVS, extraction | | | | | pass (ring.toml) |
| planted faults (miller_cap_width, target_rounded_down, start_selects_crossed; tap_on_wrong_stage in ring.toml) | caught | | | | all caught |

The ring is sized for its drawing, and its converters read the odd stages, because a held start stage sits only tens of mV from its crossing at ss and a converter's offset read it the wrong way round in some mismatch samples (doc/design.md, "Taps and the held stage"). The edge muxes are trees of inverting 2:1 muxes, because the kit's mux4 and mux2 cells, as extracted, ate the tap's low phase at ss and −40 C (design failure note "End path lost every tap edge after the first at ss"). With them every row of the specification is met on the extracted ring, dnl and monotonic at ss included. The converters' amplifier tails are long, 10/3 at about 30 uA, because at ss their mismatch, on an output that rises for most of a nanosecond, spread the eight tap delays far enough to bring DNL over 60 mismatch samples to 0.50 LSB (design failure note "Tap converters' delays spread widely at ss"). The regulator carries a 0.05 pF feed-forward capacitor across its divider, because without it slow silicon at 1.98 V and −40 C left the rail loop 53.2 degrees of phase margin (design failure note "Rail loop lost its margin with slow silicon at the top of the supply"). What stays open is the project's own: the rail's memory of the previous period at ss, where the running ring draws 15.6% more than the held one and the delay follows VRAIL, the tail headroom at ss and tt, the rail's rejection of fast supply steps, the equivalent wiring of the drawing, 10.26 fF against 10 fF, and the CPU budget of CI. Every open item is listed with its reason, best figure and attempts in signoff/pending, which CI prints. The sign-off verdict of this tree is SIGNOFF OPEN, not SIGNOFF PASS.

### CPU time

One ngspice thread a run, from the cpu_s figure that each command bench prints, in the same run (seconds), beside the plan's budget a corner:

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| function | 1135 | 1020 | 1167 | 900 |
| linearity | 804 | 728 | 802 | 700 |
| trim (release search and whole-circuit confirmation) | 1027 | 1042 | 1017 | 300 |
| model | 584 | 573 | 600 | 350 |
| supply, −40 C / 125 C | 330 / 268 | 365 / 295 | 358 / 282 | 150 |
| temperature | 470 | 484 | 472 | 100 |
| power | 119 | | | 60 |
| dnl, 30 samples in all (60 at ss, for dnl_ss_samples) | 2758 | 5967 | 2922 | 600 |
| edge_clock | 56 | 57 | 48 | |
| fine, 30 samples, in all | 92 | | | |
| flow (two threads) | 274 | | | |
| fault start_selects_crossed (model bench at every corner) | 1590 in all | | | |
| ring_supply, −40 C / 125 C (ring.toml) | 115 / 105 | 119 / 119 | 117 / 113 | |
| ring_wiring (ring.toml) | 71 | | | |

The benches' cpu_s add up to 474 CPU minutes, over the plan's 180 (aim 150), and the run took 77.6 minutes (4658 s) of wall time on 8 cores, over 30. The deck benches (rail_loop, tail_headroom, rail_history, rail_startup, rail_supply_step, stage_hysteresis) print no cpu_s and are not in the sum; the rail_loop deck now makes 26 loop analyses a corner in place of 2, 74 s at ss through `signoff sim` against about 20 s. In the .ci/run of commit 153dec1 the same benches added up to 441 CPU minutes in 72.9 minutes, and in that of commit b820f22 to 263. This change touches only the regulator, yet most benches ran 1.05 to 1.16 times as long as in the run of commit 153dec1, and ring.toml's ring_supply, which has no regulator, 1.3 to 1.5 times, so the rise comes mostly from the machine. The item stands on the pending list as ci_budget.

## Commands

| Job | Command |
|---|---|
| Main job: the function bench at tt (whole circuit, tester trim, random and forced starts) | `make function` |
| Tests: measurement tests and `signoff run` on every configuration in signoff/ | `make test` |

Both build what they need from source (the Verilator models of the control logic and of the release benches' hold driver, the SPICE view of the edge path with its kit cells extracted by Magic from the kit's layouts, the Icarus images of the real-number model and the GDS of ring_core from its Magic script) into build/. By hand, outside CI: `make ring_map` runs the capacitance map of the ring stage and its calibration on the drawn core (doc/ring_map.md), `make crossings` runs the block benches and the tester's procedure at the crossings of the specification's ranges, `make flow` runs the OpenROAD flow of the logic alone, `make first_edge` renews flow/first_edge.tcl from the model bench at ss and ff, `make edge_wires` renews flow/edge_wires.txt, the routed wire of every edge_path net that the transistor view of edge_path carries, from the flow's SPEF, `make control_answer` renews flow/control_answer.txt, the routed control's delay to the rise of the match, which the whole circuit's cosimulated control takes as its output delay (the flow bench fails when its route no longer matches either file), and `signoff sim signoff/dalpwm.toml trim_sweep --corner tt,ss,ff` gives the step at every trim code for the datasheet, whose plots tools/datasheet_plots.py draws from such runs.

The datasheet is doc/datasheet.md.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator, with ngspice's vlnggen script | the control logic inside ngspice |
| Icarus Verilog 13 | the real-number model, its trim task and logic bench, and the reset test on the RTL with the kit's cell models |
| OpenROAD flow scripts (ORFS, under FLOW_HOME) with Yosys and OpenROAD | the logic's stock flow on sky130hd, with OpenSTA for slack and power |
| SKY130 PDK (sky130A) under PDK_ROOT | device models, sky130_fd_sc_hd cell netlists, Magic device generators |
| Magic, Netgen, KLayout | the ring_core drawing, and the DRC, LVS and extraction that signoff runs |
| Python 3 with NumPy, pytest | measurement code and its tests |
| Matplotlib | the datasheet's plots, by hand |
| make, g++ | builds |

ngspice, Verilator, Icarus, Yosys, OpenROAD with its flow scripts, Magic, Netgen, KLayout, signoff and the PDK come with the machine image, and .ci/run stops with a plain message where one is missing. .ci/run installs make, g++, patch and rsync from Debian where they are absent, and pytest and NumPy from PyPI.
