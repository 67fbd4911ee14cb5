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

All figures come from one `signoff run signoff/dalpwm.toml` of the circuits at commit b412cb2 on 2026-12-23, on the schematic (no block is drawn yet, so nothing is extracted). Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C) and ff (1.98 V, 125 C); the trim rows run at 1.8 V and 27 C on each process corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function_corners (bad periods) | 0 | 0 | 2 | 0 | tt met; ss open |
| linearity_tt, linearity_corners (LSB) | 0.5 at tt, 1 at every corner | 0.175 | 0.351 | 0.286 | met |
| step_trimmed (ps) | 288 to 312 | 300.5 (TRIM 13) | 301.7 (TRIM 27) | 303.7 (TRIM 4) | met on the schematic; set on the extracted ring, which is not drawn |
| step_supply (%), −40 C / 125 C | 3 | 1.82 / 1.06 | 1.80 / 1.18 | 1.74 / 1.06 | met on the schematic; set on the extracted ring, which is not drawn |
| rail_phase_margin (deg) | 55 | 79.4 | 83.7 | 78.4 | met |
| analog_power (mW) | 4 | 3.10 (TRIM 13) | | | met |
| step_temperature, stretch (%) | 20 | 10.8 | 16.7 | 10.1 | met |
| fine_step_error, stretch (LSB, 3 sigma of 30 samples) | 0.25 | 0.306 | | | missed, gates nothing |
| model_agreement, dnl, monotonic, logic_*, flow_* | | | | | not built |

Every open item is listed with its reason in signoff/pending, which CI prints. The sign-off verdict of this tree is SIGNOFF OPEN, not SIGNOFF PASS.

### CPU time

One ngspice thread a run, from the cpu_s figure that each command bench prints (seconds):

| Bench | tt | ss | ff |
|---|---|---|---|
| function | 868 | 731 | 846 |
| linearity | 935 | 827 | 923 |
| trim | 500 | 496 | 448 |
| temperature | 642 | 595 | 602 |
| power | 591 | | |
| supply, −40 C / 125 C | 193 / 158 | 184 / 175 | 181 / 143 |
| fine, 30 samples | 144 in all | | |
| rail_loop (a hand run of signoff sim, wall time) | about 4 | about 4 | about 4 |

The sign-off run at commit b412cb2 took 26 minutes of wall time on 8 cores (169 CPU minutes), and the whole of .ci/run on a clean clone of commit edce7ff with an empty HOME took 28.6 minutes, ending in SIGNOFF OPEN. The ring block benches (`make ring`, about 40 s a corner) are run by hand and are not part of CI.

## Commands

| Job | Command |
|---|---|
| Main job: the function bench at tt (whole circuit, tester trim, random and forced starts) | `make function` |
| Tests: measurement tests and `signoff run` on every configuration in signoff/ | `make test` |

Both build what they need from source (the Verilator model of the control logic and the SPICE view of the edge path) into build/.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator, with ngspice's vlnggen script | the control logic inside ngspice |
| SKY130 PDK (sky130A) under PDK_ROOT | device models and sky130_fd_sc_hd cell netlists |
| Python 3 with NumPy, pytest | measurement code and its tests |
| make, g++ | builds |

ngspice, Verilator, signoff and the PDK come with the machine image, and .ci/run stops with a plain message where one is missing. .ci/run installs make, g++, patch and rsync from Debian where they are absent, and pytest and NumPy from PyPI.
