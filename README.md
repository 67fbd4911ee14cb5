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

Not run yet.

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
