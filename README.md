# dalpwm

dalpwm is a SKY130 hard macro: an 8-bit digital pulse-width modulator with a trimmed 300 ps step, for the digital loop of a buck converter. A fully differential ring of eight delay stages is held still between pulses and released at the start of every 10 MHz CLKIN period at one of three start stages, drawn at random each period, so the stage-delay mismatch seen by a code is averaged over time (dynamic element matching). PWM opens on the released stage's own first edge. It closes on an edge of one of four ring taps, whose choice gives the two low bits, after a carry-free count of half ring periods, which gives the upper six. The technique follows "Digital PWM Generation Circuit Using a Ring Oscillator" (Gunma University and Toshiba LSI System Support, 2008), sections on the ring oscillator part and its dynamic matching.

```
            VREF ──► rail_reg ──► VRAIL (1.45 V)
                                    │
 IREF ──► trim_dac ── VBN ──► ring_core: 8 x ring_stage ──► 4 x tap_conv ──► TAPP[3:0], TAPN[3:0]
 TRIM[4:0]    └────── VBC ──►           (on the even stages)                        │
                                  ▲ HOLD[2:0]                                       ▼
                                  │                          edge_path (kit cells): start and end
 CLKIN, RESETB ──────────────────►├──────────────────────────  edge muxes, start, end and armed
                                  │                            flops, PWM gate, HOLD drivers ──► PWM
 CODE[7:0], START_FORCE, ────► dalpwm_control: LFSR start draw, tap decode, counters, match
 START_SEL[1:0]                  (d_cosim and Verilator in the benches)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit a805f3b on 2026-12-24, with an empty HOME and nothing beside the clone (so signoff's lock check had no lock to compare and said N/A; `signoff lock` in the working tree passes). It ran `signoff run` on signoff/dalpwm.toml (SIGNOFF OPEN) and on signoff/ring.toml (SIGNOFF PASS). ring_core is simulated from its C-only extraction in every bench, and trim_dac and rail_reg from their schematics, so "extracted" means the whole circuit on the extracted ring. The transistor view of edge_path carries the routed wire of every net from the flow (flow/edge_wires.txt). The fine bench alone runs the ring's schematic, as its row asks. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C). Every bench but trim takes its trim code from the model's trim task on ring_core block runs at 1.8 V and 27 C on its process corner, and the trim bench runs the tester's procedure on the whole circuit; both pick TRIM 27, 31 and 3.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function_corners (bad periods), extracted | 0 | 0 | 4 | 0 | tt and ff met, ss missed |
| linearity_tt, linearity_corners (LSB), extracted | 0.5 at tt, 1 at every corner | 0.377 | 0.900 | 0.453 | met |
| step_trimmed (ps), extracted | 288 to 312 | 300.2 | 391.3 | 301.1 | tt and ff met, ss missed |
| step_supply (%), −40 C / 125 C, extracted | 3 | 1.80 / 1.14 | 1.75 / 1.39 | 1.95 / 1.22 | met |
| ring_step_supply (%), ring_core alone, extracted | 3 | at most 2.89 | | | met |
| rail_phase_margin (deg) | 55 | 82.4 | 89.4 | 76.6 | met |
| analog_power (mW), extracted | 4 | 5.48 | | | missed |
| dnl (LSB), model, 30 samples | 0.5 | 0.168 | no value | 0.106 | tt and ff met, ss has no value |
| monotonic (codes), model, 30 samples | 0 | 0 | no value | 0 | ss has no value |
| model_agreement (LSB), model against extracted | 0.5 | 0.17 | 1.43 | 0.48 | tt and ff met, ss missed |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, slack at least 0 | 0, 0.041 ns, 0.130 ns | | | met |
| logic_power (mW), stretch, OpenSTA | reported | 3.24 | | | printed |
| history_width (LSB), own row | 0.1 | 0.259 | no value | 0.025 | missed |
| history_rail (mV), own row | 1 | 10.32 | 27.86 | 4.35 | missed |
| tail_headroom (mV), own row | at least 50 | 4.3 | −55.2 | 124.2 | missed at tt and ss |
| rail_history_spread (mV), own row | 1 | 7.13 | 9.28 | 5.60 | missed |
| rail_startup_level (V), own row | 1.44 to 1.46 | 1.4477 | 1.4480 | 1.4463 | met |
| rail_startup_ring (edges), own row | at least 4 | 8 | 5 | 10 | met |
| step_temperature (%), stretch, extracted | 20 | 11.6 | 15.6 | 8.7 | met |
| fine_step_error (LSB, 3 sigma of 30 samples), stretch, schematic | 0.25 | 0.603 | | | missed, gates nothing |
| ring_core DRC, LVS, extraction | | | | | pass (ring.toml) |

The drawn ring carries 18 to 20 fF of wiring on every ring node where the first schematic assumed 3 fF, so it needs close to twice the tail current for a 300 ps step. That sets the power over its limit at tt, and at ss the stage runs out of headroom before it reaches 300 ps. At ss and −40 C codes from about 205 up then last longer than a CLKIN period, which is why function_corners, the history case and the model's DNL fail there, and the rail's memory of the previous period spreads the transistors' widths beyond what a model of fixed delays can follow. The planted faults miller_cap_width, target_rounded_down and tap_on_wrong_stage are caught; the model-moving fault is written but waits until model_agreement is met at every corner. Every open item is listed with its reason, best figure and attempts in signoff/pending, which CI prints, and doc/crossings.md holds the runs at the crossings of the ranges. The sign-off verdict of this tree is SIGNOFF OPEN, not SIGNOFF PASS. The datasheet (doc/datasheet.md) gives the figures by parameter.

### CPU time

One ngspice thread a run, from the cpu_s figure that each command bench prints, in the same run (seconds):

| Bench | tt | ss | ff |
|---|---|---|---|
| function | 1523 | 1290 | 1322 |
| linearity | 987 | 919 | 863 |
| trim | 894 | 830 | 913 |
| temperature | 644 | 599 | 642 |
| model | 489 | 444 | 451 |
| power | 516 | | |
| supply, −40 C / 125 C | 456 / 418 | 466 / 377 | 508 / 409 |
| dnl, 30 samples, in all | 1404 | 775 | 1429 |
| fine, 30 samples, in all | 165 | | |
| flow (two threads) | 316 | | |

That .ci/run took 48.1 minutes (2883 s) of wall time on 8 cores, over the 45-minute budget, and it is listed as ci_wall_time in signoff/pending. With every core busy, each run takes about 1.5 times the CPU time that the same bench took in a run of commit 5cd2739 (function about 950 s a corner there). The first .ci/run of this tree's edge-path wiring, on commit 5b37551, failed: at ss the edge-path block run found no HOLD rise in its window, because the routed armed wire lengthens the stop path to 2.6 ns there and the bench changed its selects before armed fell. Its period went from 7 to 9 ns in commit a805f3b.

## Commands

| Job | Command |
|---|---|
| Main job: the function bench at tt (whole circuit, tester trim, random and forced starts) | `make function` |
| Tests: measurement tests and `signoff run` on every configuration in signoff/ | `make test` |

Both build what they need from source (the Verilator models of the control logic and of the release benches' hold driver, the SPICE view of the edge path, the Icarus images of the real-number model and the GDS of ring_core from its Magic script) into build/. By hand, outside CI: `make ring_map` runs the capacitance map of the ring stage and its calibration on the drawn core (doc/ring_map.md), `make crossings` runs the block benches and the tester's procedure at the crossings of the specification's ranges, `make flow` runs the OpenROAD flow of the logic alone, `make first_edge` renews flow/first_edge.tcl from the model bench at ss and ff, `make edge_wires` renews flow/edge_wires.txt, the routed wire of every edge_path net that the transistor view of edge_path carries, from the flow's SPEF (the flow bench fails when its route no longer matches that file), and `signoff sim signoff/dalpwm.toml trim_sweep --corner tt,ss,ff` gives the step at every trim code for the datasheet, whose plots tools/datasheet_plots.py draws from such runs.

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
