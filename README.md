# dalpwm

dalpwm is a SKY130 hard macro: an 8-bit digital pulse-width modulator with a trimmed 300 ps step, for the digital loop of a buck converter. A fully differential ring of eight delay stages is held still between pulses and released at the start of every 10 MHz CLKIN period at one of three start stages, drawn at random each period, so the stage-delay mismatch seen by a code is averaged over time (dynamic element matching). PWM opens on the released stage's own first edge. It closes on an edge of one of four ring taps, whose choice gives the two low bits, after a carry-free count of half ring periods, which gives the upper six. The technique follows "Digital PWM Generation Circuit Using a Ring Oscillator" (Gunma University and Toshiba LSI System Support, 2008), sections on the ring oscillator part and its dynamic matching.

```
            VREF ──► rail_reg ──► VRAIL (1.45 V)
                                    │
 IREF ──► trim_dac ── VBN ──► ring_core: 8 x ring_stage ──► 4 x tap_conv ──► TAPP[3:0], TAPN[3:0]
 TRIM[4:0]    └────── VBC ──►           (+ 4 dummy converters)                      │
                                  ▲ HOLD[2:0]                                       ▼
                                  │                          edge_path (kit cells): start and end
 CLKIN, RESETB ──────────────────►├──────────────────────────  edge muxes, start, end and armed
                                  │                            flops, PWM gate, HOLD drivers ──► PWM
 CODE[7:0], START_FORCE, ────► dalpwm_control: LFSR start draw, tap decode, counters, match
 START_SEL[1:0]                  (d_cosim and Verilator in the benches)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 57a25b9 on 2026-12-24, with an empty HOME. It ran `signoff run` on signoff/dalpwm.toml (SIGNOFF OPEN) and on signoff/ring.toml (SIGNOFF PASS), and gave the same figures as an earlier clean-clone run of commit 2d3ade1. ring_core is simulated from its C-only extraction in every bench, and trim_dac and rail_reg from their schematics. The fine bench alone runs the ring's schematic, as its row asks. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C). The trim code of every bench is the one that the tester's procedure picks at 1.8 V and 27 C on its process corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function_corners (bad periods) | 0 | 0 | 4 | 0 | tt and ff met, ss missed |
| linearity_tt, linearity_corners (LSB) | 0.5 at tt, 1 at every corner | 0.283 | 0.891 | 0.388 | met |
| step_trimmed (ps) | 288 to 312 | 301.1 (TRIM 27) | 391.5 (TRIM 31) | 301.9 (TRIM 3) | tt and ff met, ss missed |
| step_supply (%), −40 C / 125 C | 3 | 1.98 / 1.41 | 1.65 / 1.75 | 2.27 / 1.37 | met |
| ring_step_supply (%), −40 C / 125 C, ring_core alone | 3 | 1.65 / 0.96 | 2.89 / 1.10 | 1.77 / 1.12 | met |
| rail_phase_margin (deg) | 55 | 82.4 | 89.4 | 76.6 | met |
| analog_power (mW) | 4 | 5.44 (TRIM 27) | | | missed |
| history_width (LSB), own row | 0.1 | 0.249 | no value | 0.031 | missed |
| history_rail (mV), own row | 1 | 5.27 | 8.56 | 1.16 | missed |
| tail_headroom (mV), own row | at least 50 | 4.3 | −55.2 | 124.2 | missed at tt and ss |
| rail_history_spread (mV), own row | 1 | 7.13 | 9.28 | 5.60 | missed |
| rail_startup_level (V), own row | 1.44 to 1.46 | 1.4477 | 1.4480 | 1.4463 | met |
| rail_startup_ring (edges), own row | at least 4 | 8 | 5 | 10 | met |
| step_temperature, stretch (%) | 20 | 11.3 | 15.7 | 8.7 | met |
| fine_step_error, stretch (LSB, 3 sigma of 30 samples, schematic) | 0.25 | 0.603 | | | missed, gates nothing |
| ring_core DRC, LVS, extraction | | | | | pass (ring.toml) |
| model_agreement, dnl, monotonic, logic_*, flow_* | | | | | not built |

The drawn ring carries 18 to 20 fF of wiring on every ring node where the first schematic assumed 3 fF, so it needs close to twice the tail current for a 300 ps step. That sets the power over its limit at tt, and at ss the stage runs out of headroom before it reaches 300 ps. At ss and −40 C code 255 then lasts longer than a CLKIN period, which is why function_corners and the history case fail there. Every open item is listed with its reason, best figure and attempts in signoff/pending, which CI prints, and doc/crossings.md holds the runs at the crossings of the ranges. The sign-off verdict of this tree is SIGNOFF OPEN, not SIGNOFF PASS.

### CPU time

One ngspice thread a run, from the cpu_s figure that each command bench prints, in the same run (seconds):

| Bench | tt | ss | ff |
|---|---|---|---|
| function | 1072 | 1160 | 1212 |
| linearity | 896 | 1136 | 917 |
| trim | 409 | 475 | 434 |
| temperature | 720 | 774 | 719 |
| power | 608 | | |
| supply, −40 C / 125 C | 258 / 252 | 292 / 235 | 265 / 226 |
| fine, 30 samples | 142 in all | | |
| ring_supply (ring.toml), −40 C / 125 C | 106 / 102 | 110 / 105 | 99 / 97 |

The plain decks (rail_loop, tail_headroom, rail_history, rail_startup) take a few seconds to about 70 s a corner. That .ci/run took 35.2 minutes of wall time on 8 cores (234 CPU minutes), of which signoff/ring.toml took about 2 minutes.

## Commands

| Job | Command |
|---|---|
| Main job: the function bench at tt (whole circuit, tester trim, random and forced starts) | `make function` |
| Tests: measurement tests and `signoff run` on every configuration in signoff/ | `make test` |

Both build what they need from source (the Verilator model of the control logic, the SPICE view of the edge path, the Icarus images of the real-number model and the GDS of ring_core from its Magic script) into build/. By hand, outside CI: `make crossings` runs the block benches and the tester's procedure at the crossings of the specification's ranges, `make flow` runs the OpenROAD flow of the logic alone, `make first_edge` renews flow/first_edge.tcl from the model bench at ss and ff, and `signoff sim signoff/dalpwm.toml trim_sweep --corner tt,ss,ff` gives the step at every trim code for the datasheet, whose plots tools/datasheet_plots.py draws from such runs.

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
