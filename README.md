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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 4511c47 on 2026-12-25, with an empty HOME and nothing beside the clone (so signoff's lock check had no lock to compare and said N/A; `signoff lock` in the working tree passes). It ran `signoff run` on signoff/dalpwm.toml (SIGNOFF OPEN) and on signoff/ring.toml (SIGNOFF OPEN, only equivalent_wiring open). ring_core is simulated from its C-only extraction in every bench, and trim_dac and rail_reg from their schematics, so "extracted" means the whole circuit, or dalpwm_core for the release benches, on the extracted ring. The transistor view of edge_path carries the routed wire of every net from the flow (flow/edge_wires.txt). The fine bench alone runs the ring's schematic, as its row asks. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C). The trim bench runs the tester's procedure (its search on dalpwm_core releases, its figure from codes 8 and 200 on the whole circuit) and picks TRIM 13, 28 and 3. Every other bench takes its code from the model's trim task and gets 13, 29 and 3.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function_corners (bad periods), extracted | 0 | 0 | 2 | 0 | tt and ff met, ss missed |
| linearity_tt, linearity_corners (LSB), extracted | 0.5 at tt, 1 at every corner | 0.337 | 0.617 | 0.319 | met |
| step_trimmed (ps), extracted | 288 to 312 | 302.1 | 301.4 | 303.5 | met |
| step_supply (%), −40 C / 125 C, extracted, release bench | 3 | 1.94 / 1.10 | 1.60 / 1.13 | 1.78 / 1.18 | met |
| ring_step_supply (%), ring_core alone, extracted | 3 | at most 1.96 | | | met |
| rail_phase_margin (deg) | 55 | 76.4 | 82.2 | 72.2 | met |
| analog_power (mW), extracted, dalpwm_core | 4 | 3.62 | | | met |
| dnl (LSB), model, 30 samples | 0.5 | 0.207 | no value in 6 samples (0.401 in the other 24) | 0.173 | tt and ff met, ss missed |
| monotonic (codes), model, 30 samples | 0 | 0 | no value in 6 samples (0 in the other 24) | 0 | tt and ff met, ss missed |
| model_agreement (LSB), model against extracted | 0.5 | 0.20 | 0.21 | 0.35 | met |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, slack at least 0 | 0, 0.041 ns, 0.130 ns | | | met |
| logic_power (mW), stretch, OpenSTA | reported | 3.24 | | | printed |
| equivalent_wiring (fF), own row, extracted | 10 | 10.25 | | | missed |
| stage_hysteresis (mV), own row, schematic stage | 1 | 0 | 0 | 0 | met |
| history_width (LSB), own row | 0.1 | 0.012 | 0.987 | 0.008 | ss missed |
| history_rail (mV), own row | 1 | 2.44 | 21.45 | 4.11 | missed |
| tail_headroom (mV), own row | at least 50 | 37.8 | −25.7 | 160.5 | missed at tt and ss |
| rail_history_spread (mV), own row | 1 | 3.88 | 7.28 | 4.13 | missed |
| rail_startup_level (V), own row | 1.44 to 1.46 | 1.4482 | 1.4482 | 1.4473 | met |
| rail_startup_ring (edges), own row | at least 4 | 8 | 7 | 11 | met |
| step_temperature (%), stretch, extracted, release bench | 20 | 9.2 | 10.3 | 9.7 | met |
| fine_step_error (LSB, 3 sigma of 30 samples), stretch, schematic | 0.25 | 0.492 | | | missed, gates nothing |
| ring_core DRC, LVS, extraction | | | | | pass (ring.toml) |

The ring is sized for its drawing. The stage's cross-coupled pair is 0.4 of the loads, which the capacitance map (doc/ring_map.md) showed to be the stage that still trims the slow corner at the wiring a drawing reaches, and the sixth drawing of ring_core behaves as 10.3 fF of grounded wiring on every ring node, against a budget of 10 fF and 25 fF for the first drawing. With it the trim range, the power and the slow corner's step are met. At ss two things remain. Code 255 comes 1.1 to 1.5 LSB short of the line through codes 8 and 200, because the running ring draws about 16% more than the held one there, so VRAIL dips at each release and the ring speeds up over a long pulse as the rail recovers, and the history rows follow from the same rail step. In 6 of the 30 mismatch samples at ss the model loses the codes that end on another tap's edge in the first ring period, because that sample's first converter edge after a release comes about 3.4 ns late. Every open item is listed with its reason, best figure and attempts in signoff/pending, which CI prints. The sign-off verdict of this tree is SIGNOFF OPEN, not SIGNOFF PASS. The datasheet (doc/datasheet.md) still gives the figures of an earlier ring and is renewed with the work on the rail that follows.

### CPU time

One ngspice thread a run, from the cpu_s figure that each command bench prints, in the same run (seconds), beside the plan's budget a corner:

| Bench | tt | ss | ff | Budget a corner | tt, one run after the economies (not CI) |
|---|---|---|---|---|---|
| function | 1042 | 923 | 997 | 900 | 498 |
| linearity | 810 | 725 | 787 | 700 | 339 |
| trim (release search and whole-circuit confirmation) | 748 | 757 | 646 | 300 | 424 |
| model | 266 | 237 | 248 | 350 | 190 |
| supply, −40 C / 125 C | 225 / 176 | 230 / 164 | 247 / 188 | 150 | 168 / 144 |
| temperature | 278 | 287 | 265 | 100 | 212 |
| power | 77 | | | 60 | 63 |
| dnl, 30 samples, in all (a sample that stops prints none) | 1109 | 1158 | 990 | 600 | 30 and 33, two samples |
| fine, 30 samples, in all | 81 | | | | |
| flow (two threads) | 244 | | | | |
| ring_supply, −40 C / 125 C (ring.toml) | 73 / 71 | 86 / 86 | 75 / 75 | | |
| ring_wiring (ring.toml) | 110 | | | | |

The benches' cpu_s add up to 241 CPU minutes, against the plan's 180 (aim 150), and the run took 33.3 minutes (2000 s) of wall time on 8 cores, within 45. The CPU sum is on the pending list (ci_budget). The last column comes from single runs of `signoff sim` at tt after the economies of Verification, "CPU time", with other runs sharing the machine, and is not a CI record. There the whole circuit costs about half of what it did, mostly from the KLU solver and from held intervals at a 300 ps time step, while a release of the trim search, supply or temperature bench still costs 57 to 83 s, because the running ring without logic events needs a reltol of 3e-4 to read its step within 0.1% of the whole circuit.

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
