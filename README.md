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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 153dec1 on 2026-12-26, with an empty HOME and nothing beside the clone (so signoff's lock check had no lock to compare and said N/A; `signoff lock` in the working tree passes). It ran `signoff run` on signoff/dalpwm.toml (SIGNOFF OPEN) and on signoff/ring.toml (SIGNOFF OPEN, only equivalent_wiring open), and took 4371 s of wall time on 8 cores. ring_core is simulated from its C-only extraction in every bench, and trim_dac and rail_reg from their schematics, so "extracted" means the whole circuit, or dalpwm_core for the release benches and the rail decks, on the extracted ring. The transistor view of edge_path takes its kit cells as Magic extracts them from the kit's layouts, with their junction areas and inner wiring, and carries the routed wire of every net from the flow (flow/edge_wires.txt), in the whole circuit and in the model's block runs alike. The cosimulated control answers after the routed control's delay (flow/control_answer.txt). The fine bench alone runs the ring's schematic, as its row asks. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C). The trim bench runs the tester's procedure (its search on dalpwm_core releases, its figure from codes 8 and 200 on the whole circuit) and picks TRIM 13, 28 and 3. Every other bench takes its code from the model's trim task and gets 13, 29 and 3.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function_corners (bad periods), extracted | 0 | 0 | 0 | 0 | met |
| linearity_tt, linearity_corners (LSB), extracted | 0.5 at tt, 1 at every corner | 0.135 | 0.352 | 0.290 | met |
| step_trimmed (ps), extracted | 288 to 312 | 302.6 | 301.1 | 303.6 | met |
| step_supply (%), −40 C / 125 C, extracted, release bench | 3 | 1.97 / 1.19 | 1.52 / 1.12 | 1.92 / 1.26 | met |
| ring_step_supply (%), ring_core alone, extracted | 3 | at most 1.80 | | | met |
| rail_phase_margin (deg) | 55 | 62.5 | 72.9 | 62.3 | met |
| rail_phase_margin_crossings (deg), own row, worst of 1.62 / 1.98 V and −40 / 125 C, `signoff sim` of the rail_loop deck on commit 1fb0e8c (53.2 at ss on commit 9a2e08d, before the feed-forward capacitor) | 55 | 80.1 | 71.0 | 79.2 | met |
| analog_power (mW), extracted, dalpwm_core | 4 | 3.79 | | | met |
| dnl (LSB), model, 30 samples | 0.5 | 0.114 | 0.204 | 0.123 | met |
| dnl_ss_samples (LSB), own row, model, 60 samples at ss | 0.5 | | 0.217 | | met |
| monotonic (codes), model, 30 samples | 0 | 0 | 0 | 0 | met |
| model_agreement (LSB), model against extracted | 0.5 | 0.278 | 0.207 | 0.372 | met |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, slack at least 0 | 0, 0.120 ns, 0.118 ns | | | met |
| logic_power (mW), stretch, OpenSTA, activity of a code-128 period (running fraction 0.394) | reported | 1.92 | | | printed |
| end_clock_edges (missed edges), own row, edge path alone | 0 | 0 | 0 | 0 | met |
| end_clock_phase (ps), own row, edge path alone | at least 550 | 1162 | 1192 | 1048 | met |
| equivalent_wiring (fF), own row, extracted | 10 | 10.26 | | | missed |
| stage_hysteresis (mV), own row, schematic stage | 1 | 0 | 0 | 0 | met |
| history_width (LSB), own row | 0.1 | 0.079 | 0.561 | 0.016 | ss missed |
| history_rail (mV), own row | 1 | 0.83 | 9.88 | 1.31 | ss and ff missed |
| tail_headroom (mV), own row | at least 50 | 37.5 | −25.4 | 160.2 | missed at tt and ss |
| rail_history_spread (mV), own row | 1 | 3.66 | 6.44 | 3.72 | missed |
| rail_supply_step (mV), own row, 100 mV VDD step in 2 ns | 10 | 63.6 | 67.3 | 60.5 | missed |
| rail_startup_level (V), own row | 1.44 to 1.46 | 1.4498 | 1.4495 | 1.4500 | met |
| rail_startup_ring (edges), own row | at least 4 | 9 | 7 | 11 | met |
| step_temperature (%), stretch, extracted, release bench | 20 | 9.3 | 10.3 | 9.8 | met |
| fine_step_error (LSB, 3 sigma of 30 samples), stretch, schematic | 0.25 | 0.234 | | | met |
| ring_core DRC, LVS, extraction | | | | | pass (ring.toml) |
| planted faults (miller_cap_width, target_rounded_down, start_selects_crossed; tap_on_wrong_stage in ring.toml) | caught | | | | all caught |

The ring is sized for its drawing, and its converters read the odd stages, because a held start stage sits only tens of mV from its crossing at ss and a converter's offset read it the wrong way round in some mismatch samples (doc/design.md, "Taps and the held stage"). The edge muxes are trees of inverting 2:1 muxes, because the kit's mux4 and mux2 cells, as extracted, ate the tap's low phase at ss and −40 C (design failure note "End path lost every tap edge after the first at ss"). With them every row of the specification is met on the extracted ring, dnl and monotonic at ss included. The converters' amplifier tails are long, 10/3 at about 30 uA, because at ss their mismatch, on an output that rises for most of a nanosecond, spread the eight tap delays far enough to bring DNL over 60 mismatch samples to 0.50 LSB (design failure note "Tap converters' delays spread widely at ss"). What stays open is the project's own: the rail's memory of the previous period at ss, where the running ring draws 15.6% more than the held one and the delay follows VRAIL, the tail headroom at ss and tt, the rail's rejection of fast supply steps, the equivalent wiring of the drawing, 10.26 fF against 10 fF, and the CPU budget of CI. Every open item is listed with its reason, best figure and attempts in signoff/pending, which CI prints. The sign-off verdict of this tree is SIGNOFF OPEN, not SIGNOFF PASS.

### CPU time

One ngspice thread a run, from the cpu_s figure that each command bench prints, in the same run (seconds), beside the plan's budget a corner:

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| function | 1011 | 918 | 1005 | 900 |
| linearity | 702 | 662 | 731 | 700 |
| trim (release search and whole-circuit confirmation) | 890 | 924 | 969 | 300 |
| model | 574 | 566 | 594 | 350 |
| supply, −40 C / 125 C | 322 / 253 | 346 / 224 | 311 / 272 | 150 |
| temperature | 452 | 489 | 452 | 100 |
| power | 114 | | | 60 |
| dnl, 30 samples in all (60 at ss, for dnl_ss_samples) | 2865 | 5672 | 2503 | 600 |
| edge_clock | 61 | 61 | 57 | |
| fine, 30 samples, in all | 94 | | | |
| flow (two threads) | 294 | | | |
| fault start_selects_crossed (model bench at every corner) | 1549 in all | | | |
| ring_supply, −40 C / 125 C (ring.toml) | 83 / 79 | 90 / 89 | 79 / 77 | |
| ring_wiring (ring.toml) | 56 | | | |

The benches' cpu_s add up to 441 CPU minutes, over the plan's 180 (aim 150), and the run took 72.9 minutes (4371 s) of wall time on 8 cores, over 30. The deck benches (rail_loop, tail_headroom, rail_history, rail_startup, rail_supply_step, stage_hysteresis) print no cpu_s and are not in the sum. In the run of commit b820f22 the same benches added up to 263 CPU minutes. The dnl_ss_samples row adds 30 samples of the dnl bench at ss, about 47 CPU minutes at this run's rate. Benches whose circuit and deck this change leaves alone ran 1.5 to 2 times slower than in that run (power 114 s against 56, supply at tt and −40 C 322 s against 175, edge_clock 61 s against 39, ring_wiring alone about the same), so most of the rise comes from the machine. The item stands on the pending list as ci_budget.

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
