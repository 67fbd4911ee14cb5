# dalpwm datasheet

dalpwm is an 8-bit digital pulse-width modulator for the digital loop of a buck converter, a hard macro on SKY130. It gives one pulse of CODE steps in every 10 MHz CLKIN period, with a step trimmed to 300 ps at test, so the duty spans 0 to 76.5%. A fully differential ring of eight delay stages is held still between pulses and released on every CLKIN rise at stage 0, 2 or 4, drawn by an LFSR so that no start repeats. The two low bits of CODE pick one of four ring taps and the upper six count half ring periods, so the stage-delay mismatch that a code sees is averaged over time (dynamic element matching). The technique follows "Digital PWM Generation Circuit Using a Ring Oscillator" (Gunma University and Toshiba LSI System Support, 2008), sections on the ring oscillator part and its dynamic matching.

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

CODE, START_FORCE and START_SEL are registered on every CLKIN rise and take effect in the next period. On the rise the ring is released at the start stage chosen for the period, PWM rises on the first edge of that start's own tap, which reads the stage after the start stage, and it falls on edge CODE[7:2] of tap (CODE[1:0] + start) mod 4. The width is therefore CODE × step plus a fixed offset from every start. After the end edge the ring is held again at the next start stage until the next CLKIN rise. Code 0 gives no pulse. RESETB low clears the period and loads code 0 and start 0, so the first period after RESETB rises gives no pulse.

| Timing | Value |
|---|---|
| CLKIN | 10 MHz |
| CODE, START_FORCE, START_SEL setup to CLKIN rising | half a period in the benches |
| CLKIN rising to PWM rising, tt | 2.09 ns (model on the block runs of the model bench, same run) |
| Widest pulse, code 255 at a 300 ps step | 76.5 ns |

## Trim

The step is trimmed once, at test, at 1.8 V and 27 C. The tester applies codes 8 and 200, measures the average duty of each, computes step = (W200 − W8)/192, and sets TRIM by successive approximation from the top bit: a higher code gives more tail current and a shorter step, so a bit is kept while the step it gives is still at or above 300 ps. Both trim codes end on the start's own tap, so the offset and the start drop out of the step. The model carries the same procedure as its trim task.

The step of the untrimmed and trimmed ring at 1.8 V and 27 C, from a ring_core block run (ring period over eight, ring_core extracted, trim_dac and rail_reg from their schematics; `signoff sim signoff/dalpwm.toml trim_sweep` on the circuit of commit 3ad633e, which later commits leave unchanged):

| TRIM | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0 | 386.3 | 480.0 | 314.0 |
| 8 | 351.1 | 443.9 | 286.0 |
| 16 | 325.5 | 420.3 | 264.4 |
| 24 | 307.2 | 404.8 | 247.4 |
| 31 | 295.7 | 397.8 | 235.4 |

On tt and ff the procedure reaches 300 ps (TRIM 27 and TRIM 3), and one code moves the step by at most 1.3%. On ss the step stops near 398 ps at TRIM 31 (391.5 ps from the whole circuit, in the trim bench), because the drawn ring's wiring needs about twice the tail current of the first schematic and the stage runs out of headroom there, so an ss part can't be trimmed to 300 ps (see Electrical characteristics).

![step against trim code](step_trim.png)

## Electrical characteristics

Figures from the .ci/run of commit 5cd2739 (clean clone, empty HOME). ring_core is simulated from its C-only extraction, trim_dac and rail_reg from their schematics, and the edge path as the kit's transistor netlists, so "extracted" below means the whole circuit on the extracted ring. Corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low). Every part is trimmed at 1.8 V and 27 C on its own process and then run at the corner's supply and temperature with that code.

| Parameter | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Trim code picked by the procedure | 27 | 31 | 3 | | trim bench, extracted |
| Trimmed step at 1.8 V and 27 C (ps) | 300.8 | 391.4 | 301.9 | 288 to 312 | trim bench, extracted |
| Step at the corner with that code (ps) | 300.8 | 459.1 | 277.8 | | function bench, extracted |
| Offset, W8 − 8 × step (ps) | −44 | −196 | 19 | | function bench, extracted |
| Bad periods of the function run | 0 | 4 | 0 | 0 | function bench, extracted |
| Worst distance from the line through codes 4 and 200 (LSB) | 0.342 | 0.858 | 0.431 | 0.5 at tt, 1 | linearity bench, extracted |
| Step change from 1.62 V to 1.98 V, worst of −40 C and 125 C (%) | 1.97 | 1.73 | 2.16 | 3 | supply bench, extracted |
| Step change from 27 C to −40 C or 125 C at 1.8 V (%) | 11.4 | 15.7 | 8.7 | 20 (stretch) | temperature bench, extracted |
| DNL, worst of 30 mismatch samples (LSB) | 0.167 | no value | 0.103 | 0.5 | dnl bench, model, in the .ci/run of commit 0f4c1b3 |
| Codes that do not rise, 30 samples | 0 | no value | 0 | 0 | dnl bench, model, in the .ci/run of commit 0f4c1b3 |
| Model against transistors, code 64 (LSB) | 0.18 | 1.43 | 0.49 | 0.5 | model bench, model and extracted |
| Rail amplifier phase margin, held ring, worse of TRIM 0 and 31 (deg) | 82.4 | 89.4 | 76.6 | 55 | rail_loop deck, extracted ring |
| VRAIL settled after a supply ramp (V) | 1.4477 | 1.4480 | 1.4463 | 1.44 to 1.46 | rail_startup deck, extracted ring |

At ss, 1.62 V and −40 C the ring gives 459 ps a step at TRIM 31, so codes from about 205 up last longer than a CLKIN period. Those codes swallow the next period's pulse, the function run counts four bad periods, and the model's DNL over 256 codes has no value there. The rows that are missed are listed, with their causes and attempts, in the project's pending list.

DNL and INL of mismatch sample 1 at tt, from the dnl bench in the .ci/run of commit 0f4c1b3 (model over 256 codes, 48 periods each, LFSR starts):

![DNL and INL](dnl_inl.png)

The step against temperature at 1.8 V, trimmed at 27 C, from the temperature bench of the same run:

![step against temperature](step_temperature.png)

## Power

At code 128, 10 MHz CLKIN, tt and TRIM 27 the analog supply VDDA draws 3.03 mA, 5.45 mW (power bench, extracted, same run), over the specification's 4 mW. The ring's eight tails carry about 320 uA each at that code, because the drawn ring carries 18 to 20 fF of wiring on every node. The logic's power reported by OpenSTA after the stock flow is 3.24 mW at the typical library, with the taps toggling without a break, which overstates it, because the ring runs only for the pulse of each period.

## Layout

ring_core, the eight stages and the four converters of the odd stages with the hold lines, is drawn in Magic from the PDK's device generators (layout/ring_core.tcl) and simulated from its C-only extraction. The eight stages are one cell placed in the folded order 0 7 1 6 2 5 3 4, so every stage-to-stage link spans the same distance, and each converter sits above its stage. The logic goes through the stock OpenROAD flow on sky130hd. trim_dac and rail_reg are not drawn yet.

![ring_core](ring_core_layout.png)

The routed logic (flow bench, same run) has no routing violation, 0.041 ns of worst slack at the slow library and 0.130 ns at the fast one with a 5% derate, a routed spread of 21.7 ps over the eight end-mux inputs and 26.7 ps between the start and end paths at the slow corner, and a reset-removal margin of 0.84 ns at the slow corner (budget 0.3 ns).
