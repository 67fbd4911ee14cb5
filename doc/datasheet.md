# dalpwm datasheet

dalpwm is an 8-bit digital pulse-width modulator for the digital loop of a buck converter, a hard macro on SKY130. It gives one pulse of CODE steps in every 10 MHz CLKIN period, with a step trimmed to 300 ps at test, so the duty spans 0 to 76.5%. A fully differential ring of eight delay stages is held still between pulses and released on every CLKIN rise at stage 0, 2 or 4, drawn by an LFSR so that no start repeats. Four converters on the odd stages give the ring taps. The two low bits of CODE pick one of the four taps and the upper six count half ring periods, so the stage-delay mismatch that a code sees is averaged over time (dynamic element matching). The technique follows "Digital PWM Generation Circuit Using a Ring Oscillator" (Gunma University and Toshiba LSI System Support, 2008), sections on the ring oscillator part and its dynamic matching.

## Block diagram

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
 START_SEL[1:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | logic supply, 1.62 V to 1.98 V |
| VDDA | supply | analog supply (regulator, converters, trim DAC), same range |
| VSS | supply | ground |
| VREF | analog in | 0.90 V reference |
| IREF | analog in | 10 uA reference current, sunk by the macro |
| CLKIN | in | 10 MHz period clock |
| RESETB | in | asynchronous reset, active low |
| CODE[7:0] | in | duty code, sampled on CLKIN rising, applied in the next period |
| TRIM[4:0] | in | step trim, static |
| START_FORCE, START_SEL[1:0] | in | sampled on CLKIN rising; force start START_SEL in place of the LFSR draw, and 3 is read as 0 (test) |
| PWM | out | one pulse of CODE steps each period, none for code 0 |
| VRAIL | analog out | ring rail, for test |

## Operation

CODE, START_FORCE and START_SEL are registered on every CLKIN rise and take effect in the next period. On the rise the ring is released at start stage 2s, PWM rises on the first edge of tap s (stage 2s + 1), and it falls on edge CODE[7:2] of tap (CODE[1:0] + s) mod 4. The width is therefore CODE × step plus a fixed offset from every start. After the end edge the ring is held again at the next start stage until the next CLKIN rise. Code 0 gives no pulse. RESETB low clears the period and loads code 0 and start 0, so the first period after RESETB rises gives no pulse.

| Timing | Value |
|---|---|
| CLKIN | 10 MHz |
| CODE, START_FORCE, START_SEL setup to CLKIN rising | half a period in the benches |
| HOLD release to the first edge of the start tap, tt / ss / ff | 0.61 / 0.81 / 0.62 ns (model bench block runs, extracted ring, .ci/run of commit b2dacda) |
| Widest pulse, code 255 at a 300 ps step | 76.5 ns |

## Trim

The step is trimmed once, at test, at 1.8 V and 27 C. The tester applies codes 8 and 200, measures the average duty of each, computes step = (W200 − W8)/192, and sets TRIM by successive approximation from the top bit: a higher code gives more tail current and a shorter step, so a bit is kept while the step it gives is still at or above 300 ps. Both trim codes end on the start's own tap, so the offset and the start drop out of the step. The model carries the same procedure as its trim task.

The step against the trim code at 1.8 V and 27 C, from ring_core block runs (ring period over eight, ring_core extracted, trim_dac and rail_reg from their schematics; `signoff sim signoff/dalpwm.toml trim_sweep --corner tt,ss,ff` on commit b40988e, whose circuit later commits leave unchanged):

| TRIM | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0 | 403.7 | 486.0 | 327.0 |
| 8 | 333.2 | 399.0 | 273.5 |
| 16 | 287.5 | 346.4 | 238.2 |
| 24 | 256.7 | 314.2 | 213.2 |
| 31 | 238.1 | 296.5 | 196.9 |

On these runs the procedure picks TRIM 13 at tt, 29 at ss and 3 at ff. The largest change of one code is 2.7% at tt, 2.8% at ss and 2.5% at ff, between codes 0 and 1, and about 1% a code near the picked codes.

![step against trim code](step_trim.png)

## Electrical characteristics

Figures from the .ci/run of commit b2dacda (clean clone, empty HOME). ring_core is simulated from its C-only extraction, trim_dac and rail_reg from their schematics, and the edge path as its kit cells extracted from their layouts with its routed wires, so "extracted" below means the whole circuit on the extracted ring. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low). Every part is trimmed at 1.8 V and 27 C on its own process and then run at the corner's supply and temperature with that code.

| Parameter | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Trim code picked by the procedure | 13 | 28 | 3 | | trim bench, extracted |
| Trimmed step at 1.8 V and 27 C (ps) | 302.6 | 301.1 | 303.6 | 288 to 312 | trim bench, extracted |
| Step at the corner with the model's code, 13, 28 and 3 (ps) | 302.6 | 332.3 | 272.5 | | function bench, extracted |
| Offset, W8 − 8 × step (ps) | 85.0 | −48.7 | 109.8 | | function bench, extracted |
| Bad periods of the function run | 0 | 0 | 0 | 0 | function bench, extracted |
| Worst distance from the line through codes 4 and 200 (LSB) | 0.129 | 0.236 | 0.294 | 0.5 at tt, 1 | linearity bench, extracted |
| Code 255 after code 255 against after code 0 (LSB) | 0.053 | 0.585 | 0.027 | 0.1 (project) | function bench, extracted |
| Step change from 1.62 V to 1.98 V, worse of −40 C and 125 C (%) | 1.96 | 1.49 | 1.92 | 3 | supply bench, dalpwm_core releases, extracted |
| Step change from 27 C to −40 C or 125 C at 1.8 V (%) | 9.3 | 10.3 | 9.8 | 20 (stretch) | temperature bench, dalpwm_core releases, extracted |
| DNL, worst of 30 mismatch samples (LSB) | 0.113 | 0.206 | 0.122 | 0.5 | dnl bench, model on block runs of the extracted ring |
| DNL, worst of 60 mismatch samples (LSB) | | 0.217 | | 0.5 (project) | dnl bench, model on block runs of the extracted ring |
| Codes that do not rise, 30 samples | 0 | 0 | 0 | 0 | dnl bench, model |
| Model against transistors, code 64 (LSB) | 0.279 | 0.142 | 0.378 | 0.5 | model bench, model and extracted |
| Rail amplifier phase margin, held ring, worse of TRIM 0 and 31 (deg) | 76.2 | 87.5 | 71.0 | 55 | rail_loop deck, extracted ring |
| Rail amplifier phase margin, worst of 1.62 / 1.98 V and −40 / 125 C on the process, TRIM 0, 31 and the production codes (deg) | 75.0 | 79.0 | 71.0 | 55 | rail_loop deck, extracted ring |
| VRAIL settled after a supply ramp (V) | 1.4498 | 1.4495 | 1.4500 | 1.44 to 1.46 | rail_startup deck, extracted ring |
| VRAIL excursion for a 100 mV, 2 ns VDD step, ring running (mV) | 54.6 | 56.1 | 53.8 | 10 (project) | rail_supply_step deck, extracted ring |

At ss, 1.62 V and −40 C the step is 332.3 ps at the production code, and PWM rises about 6 ns after CLKIN, so code 255 ends about 90 ns after CLKIN and the ring settles in hold before the next period. The running ring draws 15.6% more current than the held one there at TRIM 31, so VRAIL at a release depends on the length of the hold before it, and a code-255 pulse after the shortest hold comes out 0.58 LSB shorter than after a whole period held. The regulator passes more than half of a fast supply step to VRAIL. Both are open and listed, with their causes and attempts, in the project's pending list.

DNL and INL of mismatch sample 1 at tt, from the dnl bench of the same run (model over 256 codes, 48 periods each, LFSR starts, delays from block runs of the extracted ring):

![DNL and INL](dnl_inl.png)

The step against temperature at 1.8 V, trimmed at 27 C, from the temperature bench of the same run (dalpwm_core releases, extracted ring):

![step against temperature](step_temperature.png)

## Power

At code 128, 10 MHz CLKIN, tt and TRIM 13, dalpwm_core draws 2.11 mA from VDDA, 3.79 mW (power bench, extracted ring with the edge path's input cells as tap loads, same run), within the specification's 4 mW. The ring's eight tails carry about 210 uA each at that code. The logic's power after the stock flow, from OpenSTA at the typical library with the routed parasitics, is 1.92 mW at the activity of a code-128 period: the tap clocks run at their average rate with the ring running for 39.4% of the period, the counter and compare registers change on half of their tap's edges, and the inputs change half their bits once a period (flow bench, same run).

## Layout

ring_core, the eight stages and the four converters of the odd stages with the hold lines of stages 0, 2 and 4, is drawn in Magic from the PDK's device generators (layout/ring_core.tcl) and simulated from its C-only extraction. The eight stages are one cell placed in the folded order 0 7 1 6 2 5 3 4, so every stage-to-stage link spans the same distance, and each converter sits above its stage with a VDD shield at its edges. The logic goes through the stock OpenROAD flow on sky130hd. trim_dac and rail_reg are not drawn yet.

![ring_core](ring_core_layout.png)

The routed logic (flow bench, same run) has no routing violation, 0.120 ns of worst slack at the slow library and 0.118 ns at the fast one with a 5% derate, a routed spread of 21.8 ps over the eight end-mux inputs and 24.9 ps between the start and end paths, and a reset-removal margin of 1.13 ns at the slow corner (budget 0.3 ns). The end flop's clock comes through the edge-mux tree and two delay cells, between the rise of its match, about 1.1 ns after the counter's clock at the slow library, and its fall, about 1.9 ns after it. The edge path alone, with its taps at the ring's own half period, keeps a narrowest end-clock phase of 1.16, 1.19 and 1.05 ns at tt, ss and ff (edge_clock bench, same run).
