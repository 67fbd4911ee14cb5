# Ring stage map

The stage delay is the time that the tail current takes to swing a ring node, so the tail current for a 150 ps stage (a 300 ps step), and with it the power at tt and the tail headroom at ss, follows from the capacitance on a ring node. This map gives that current for the schematic stage with a grounded capacitor added on every ring node (p0 to p7 and n0 to n7), for the present stage and four variants. It also gives the least tail headroom while the ring runs and the ring's rail current held against running. The drawn ring is read against the map through its equivalent wiring (architecture, "Node capacitance").

## Conditions

| Name | Process | VDD | Temperature | Use |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | power, equivalent wiring |
| ss_trim | ss | 1.8 V | 27 C | slow end of the trim range |
| ff_trim | ff | 1.8 V | 27 C | fast end of the trim range |
| ss | ss | 1.62 V | −40 C | slow sign-off corner |
| ff | ff | 1.98 V | 125 C | fast sign-off corner |

## Method

Each point runs ring_core with its converters from an ideal 1.45 V rail behind 2 ohm. The tail bias is an ideal current into the tail diode of trim_dac, scaled so that each ring tail carries the searched current, and the converter bias is 10 uA. Start 0 is released at 3 ns, and every tap output is loaded by two mux data inputs (mux4_1 in the runs recorded here, mux2i_2 as the edge path now has them). The search takes secant steps on log delay against log current, as ring_itail does, with the stage delay from three TAPP0 rises after 6 ns and a 20 ps step, and ends within 0.2% of 150 ps.

The slope is the last secant slope, d ln(delay)/d ln(current). A point is flat where the slope is above −0.2: the tail has left saturation and the delay no longer follows the trim. Where the ring stops running before its stage reaches 150 ps, the point is not reached, and the table gives the least delay found and its current.

A second run at the found current gives the least Vds − Vdsat of any tail over two ring periods after the first lap, from a copy of each tail whose drain follows that tail node and whose gate follows VBN. The same run gives the held rail current (1 ns to 2.95 ns) and the running rail current (the same two periods), and the change is (running − held)/held.

The map was made with `make ring_map` (configuration benches/ring_map.toml, bench benches/ring_map.py) at commit 731c70f with the benches of the following commit, on the schematic of that commit with its converter front ends at 35 uA a side. None of it runs in CI. The currents are those of the 20 ps step that ring_itail uses. With a 5 ps step the same current gives a stage 1% to 1.5% faster.

## Present stage

Diode loads 8/0.35 with nf=2, cross-coupled pair 2.4/0.35 (a ratio of 0.3).

Tail current for a 150 ps stage (uA):

| Wiring | tt | ss_trim | ss | ff | ff_trim |
|---|---|---|---|---|---|
| 0 fF | 167 | 210 | 242 | 100 | 127 |
| 5 fF | 186 | 245 | 314 | 116 | 142 |
| 6 fF | 190 | 254 | 338 | 119 | 144 |
| 10 fF | 207 | 301 | 542, flat | 133 | 157 |
| 15 fF | 230 | 452, flat | not reached, 165 ps at 596 uA | 152 | 174 |
| 20 fF | 258 | not reached, 159 ps at 580 uA | not reached, 180 ps at 651 uA | 173 | 194 |
| 30 fF | 346 | not reached, 187 ps at 588 uA | not reached, 231 ps at 380 uA | 222 | 240 |

Slope of the delay against the current:

| Wiring | tt | ss_trim | ss | ff | ff_trim |
|---|---|---|---|---|---|
| 0 fF | −0.76 | −0.66 | −0.58 | −0.57 | −0.70 |
| 5 fF | −0.74 | −0.57 | −0.36 | −0.58 | −0.70 |
| 6 fF | −0.73 | −0.53 | −0.30 | −0.58 | −0.69 |
| 10 fF | −0.70 | −0.38 | −0.13 | −0.58 | −0.68 |
| 15 fF | −0.66 | −0.17 | | −0.58 | −0.66 |
| 20 fF | −0.58 | | | −0.56 | −0.64 |
| 30 fF | −0.34 | | | −0.55 | −0.59 |

Least tail Vds − Vdsat while running (mV), at the current of the first table:

| Wiring | tt | ss_trim | ss | ff | ff_trim |
|---|---|---|---|---|---|
| 0 fF | 192 | 52 | 1 | 487 | 350 |
| 5 fF | 156 | 11 | −38 | 449 | 320 |
| 6 fF | 149 | 4 | −43 | 442 | 314 |
| 10 fF | 123 | −28 | −88 | 411 | 291 |
| 15 fF | 91 | −82 | −96 | 373 | 262 |
| 20 fF | 60 | −108 | −102 | 335 | 233 |
| 30 fF | −8 | −111 | −68 | 257 | 173 |

Running against held rail current (%):

| Wiring | tt | ss_trim | ss | ff | ff_trim |
|---|---|---|---|---|---|
| 0 fF | −1.5 | +8.6 | +26.7 | −4.5 | −3.6 |
| 5 fF | −1.2 | +10.1 | +30.0 | −4.3 | −3.6 |
| 6 fF | −1.1 | +10.3 | +27.5 | −4.2 | −3.6 |
| 10 fF | −0.5 | +11.1 | +60.0 | −4.0 | −3.6 |
| 15 fF | +0.9 | +20.6 | +56.8 | −3.7 | −3.4 |
| 20 fF | +2.7 | +30.0 | +47.9 | −3.3 | −3.1 |
| 30 fF | +6.9 | +29.7 | +23.1 | −2.4 | −2.1 |

At ss and ss_trim the held ring draws less than eight tails, because a held stage's tail sits in triode, so the running ring draws more than the held one there, and the difference grows as the tails leave saturation while running.

## Other sizes

Four variants were run at tt, ss_trim and ff_trim with 0, 6, 10 and 20 fF: narrower and wider loads with the cross-coupled ratio kept at 0.3, and cross-coupled ratios of 0.2 and 0.4 with the present loads. The present stage is repeated for comparison.

| Loads, cross pair (um) | Wiring | tt (uA) | ss_trim (uA) | ff_trim (uA) | ss_trim slope | ss_trim headroom (mV) | running against held, tt / ss_trim |
|---|---|---|---|---|---|---|---|
| 8, 2.4 | 0 fF | 167 | 210 | 127 | −0.66 | 52 | −1.5 / +8.6 % |
| 8, 2.4 | 6 fF | 190 | 254 | 144 | −0.53 | 4 | −1.1 / +10.3 % |
| 8, 2.4 | 10 fF | 207 | 301 | 157 | −0.38 | −28 | −0.5 / +11.1 % |
| 8, 2.4 | 20 fF | 258 | not reached, 159 ps at 580 uA | 194 |  | −108 | +2.7 / +30.0 % |
| 6, 1.8 | 0 fF | 157 | 195 | 123 | −0.65 | 37 | −0.1 / +11.6 % |
| 6, 1.8 | 6 fF | 182 | 251 | 142 | −0.49 | −21 | +1.7 / +18.5 % |
| 6, 1.8 | 10 fF | 202 | 346, flat | 156 | −0.20 | −66 | +3.4 / +23.2 % |
| 6, 1.8 | 20 fF | 270 | not reached, 179 ps at 415 uA | 198 |  | −89 | +7.9 / +35.5 % |
| 10, 3 | 0 fF | 175 | 223 | 130 | −0.65 | 56 | −2.1 / +5.9 % |
| 10, 3 | 6 fF | 197 | 263 | 147 | −0.56 | 14 | −2.0 / +7.9 % |
| 10, 3 | 10 fF | 212 | 300 | 158 | −0.44 | −13 | −1.9 / +8.9 % |
| 10, 3 | 20 fF | 258 | 672, flat | 193 | −0.14 | −114 | −0.5 / +24.7 % |
| 8, 1.6 | 0 fF | 165 | 214 | 122 | −0.66 | 38 | −1.7 / +10.2 % |
| 8, 1.6 | 6 fF | 185 | 258 | 137 | −0.52 | −7 | −1.1 / +14.3 % |
| 8, 1.6 | 10 fF | 198 | 311 | 147 | −0.32 | −39 | −0.6 / +22.1 % |
| 8, 1.6 | 20 fF | 239 | not reached, 166 ps at 490 uA | 176 |  | −93 | +1.9 / +33.8 % |
| 8, 3.2 | 0 fF | 167 | 206 | 130 | −0.65 | 62 | −1.4 / +6.8 % |
| 8, 3.2 | 6 fF | 193 | 249 | 149 | −0.56 | 12 | −1.1 / +9.1 % |
| 8, 3.2 | 10 fF | 211 | 291 | 163 | −0.44 | −20 | −0.7 / +9.8 % |
| 8, 3.2 | 20 fF | 266 | not reached, 151 ps at 798 uA | 204 |  | −137 | +2.1 / +25.8 % |

The variant chosen below was also run at the sign-off extremes:

| Loads, cross pair (um) | Wiring | ss (uA) | ss slope | ss headroom (mV) | ff (uA) | ff headroom (mV) |
|---|---|---|---|---|---|---|
| 8, 3.2 | 0 fF | 227 | −0.61 | 23 | 107 | 474 |
| 8, 3.2 | 6 fF | 292 | −0.50 | −26 | 127 | 427 |
| 8, 3.2 | 10 fF | 382 | −0.25 | −56 | 142 | 396 |
| 8, 3.2 | 20 fF | not reached, 168 ps at 635 uA | | −101 | 187 | 317 |

A narrower load costs less current at tt but goes flat sooner at ss_trim, because its larger swing takes the tail's headroom. A wider load holds the slope at ss_trim a little better and costs its own gate at tt. A stronger cross-coupled pair lowers the current at ss_trim and widens the tail headroom there at almost no cost at tt, and a weaker one does the opposite.

## Calibration on the drawing

`signoff sim signoff/ring.toml ring_wiring --corner tt` runs the same search on the extracted ring_core and on the schematic with 10 fF and 20 fF. A revision of the drawing after commit 731c70f (uncommitted layout script, GDS md5 e3e7cae1) needs 211.7 uA, where the schematic needs 207.1 uA at 10 fF and 257.7 uA at 20 fF, so it behaves as 10.9 fF a node. `signoff sim benches/ring_map.toml ring_itail --corner tt` on the same extraction gives 211.7 uA. The drawing of commit 731c70f needed 225.4 uA (13.6 fF).

## Trim range

trim_dac gives the tail I0·(K + TRIM) for codes 0 to 31. The 300 ps step must be reached at ff_trim with TRIM 3 or above and at ss_trim with TRIM 28 or below. One code moves the step by |slope|/(K + TRIM), largest at TRIM 0 and at ff_trim, where the slope is steepest, so K ≥ 40·|slope at ff_trim| keeps every code within 2.5%. A stage therefore trims where its ss_trim point is not flat and its current ratio ss_trim/ff_trim is at most (K + 28)/(K + 3) for that K.

| Loads, cross pair (um) | Wiring | ss_trim / ff_trim | K | Largest ratio | ss_trim code | Trims |
|---|---|---|---|---|---|---|
| 8, 2.4 | 6 fF | 1.76 | 28 | 1.81 | 26.5 | yes |
| 8, 2.4 | 10 fF | 1.92 | 28 | 1.81 | 31.5 | no |
| 10, 3 | 10 fF | 1.90 | 27 | 1.83 | 29.9 | no |
| 8, 1.6 | 6 fF | 1.88 | 29 | 1.78 | 31.2 | no |
| 6, 1.8 | 6 fF | 1.76 | 30 | 1.76 | 28.2 | no, by 0.2 codes |
| 8, 3.2 | 6 fF | 1.67 | 28 | 1.81 | 23.8 | yes |
| 8, 3.2 | 10 fF | 1.79 | 27 | 1.83 | 26.7 | yes |

The ss_trim code is the one that reaches 300 ps when the DAC's unit puts ff_trim at TRIM 3. The present stage trims up to about 7 fF of equivalent wiring, which the drawing does not reach today (10.9 fF).

## Choice

The stage recommended is the present one with the cross-coupled pair widened to 3.2/0.35, a ratio of 0.4 to the 8/0.35 loads. It is the only stage of the map that trims at 10 fF, the budget of equivalent wiring, with 4.3 codes to spare at the ss end. At ss, 1.62 V, −40 C it needs 382 uA at 10 fF and is not flat (slope −0.25), where the present stage needs 542 uA and is flat. The ratio of 0.4 is above the architecture's ratio near 0.3. The stage_hysteresis bench (`signoff sim signoff/dalpwm.toml stage_hysteresis --corner tt,ss,ff`) finds no shift of a stage's output crossing between an up and a down sweep at 100, 200 and 350 uA at any of the three corners, where a pair at twice the loads shows 20.5 mV, so the stage was changed to it. The pair is drawn as one 3.2 um finger a device.

Tail current that trim_dac must reach for a 300 ps step with this stage (uA):

| Wiring | tt | ss_trim | ff_trim | K | Unit I0 | Tail at TRIM 0 and 31 | tt code |
|---|---|---|---|---|---|---|---|
| 10 fF | 211 | 291 | 163 | 27 | 5.42 uA | 146 to 314 uA | 11.9 |
| 6 fF | 193 | 249 | 149 | 28 | 4.80 uA | 134 to 283 uA | 12.1 |

One DAC does not serve both wirings: the unit for 10 fF puts ff_trim at 6 fF below TRIM 1. The DAC is therefore re-centred on the drawn ring. With this stage the sixth drawing of ring_core (stage pitch 6.2 um) behaves as 10.5 fF and needs 214 uA at tt, 289 uA at ss_trim (slope −0.46) and 161 uA at ff_trim (ring_wiring and ring_itail on the extraction). trim_dac gives 100/37.8 × (26 + TRIM) units of 2.06 uA, 142 to 311 uA a tail, so ff_trim sits near TRIM 3.5, ss_trim near TRIM 27 and tt near TRIM 13.

Power at tt with the ring tails of this table, the converter front ends at 25 uA a side (223.7 uA on VDD for the four converters with their switching and tap loads, schematic), and the budgeted 0.23 mW for trim_dac, its bias branches and rail_reg:

| Wiring | Ring tails | Converters | Total |
|---|---|---|---|
| 10 fF | 3.03 mW | 0.40 mW | 3.66 mW |
| 6 fF | 2.77 mW | 0.40 mW | 3.40 mW |

At 10 fF the power exceeds the 3.6 mW target by 0.06 mW and stays within the 4 mW limit. The present stage at 6 fF gives 2.74 mW of tails and 3.37 mW in all.
