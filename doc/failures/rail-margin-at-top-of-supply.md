# Rail loop lost its margin with slow silicon at the top of the supply

The rail amplifier's phase margin was 53.2 degrees at ss, 1.98 V and −40 C with TRIM 31 (53.6 at the production code 28), against at least 55 at every crossing of the supply and temperature ranges. At tt and ff the worst crossing was 1.98 V and −40 C with TRIM 0, 57.5 and 57.4 degrees. The rail_loop deck ran only at the three sign-off corners, where slow silicon always has the lowest supply, so it never showed this. It now also sets its own supply and temperature and takes the worst margin over 1.62 and 1.98 V with −40 and 125 C on each process, at TRIM 0, 31 and the production codes, as the project row rail_phase_margin_crossings.

## Cause

With 1.98 V the pass device leaves triode, so at ss and TRIM 31 the loop gain at dc rises from 44 to 55 dB and the crossover moves from 11.2 to 22.5 MHz. Two poles sit near there. One is the rail's own, the pass device's gm over the 80 pF, about 20 MHz at that point by the rail's transfer from the gate in the same run. The other is in the feedback path: the divider's 290 kOhm with the input pair's gate and the resistors' own capacitance is a distributed RC whose transfer from SENSE to FB had fallen by 2.4 dB and lagged 41 degrees at 25 MHz, and 19 degrees already at 10 MHz.

## Attempts

Each was run at nine points (ss at 1.98 V, −40 C, TRIM 31; tt and ff at 1.98 V, −40 C, TRIM 0; ss at 1.62 V, −40 C, TRIM 0 and 31; ss at 1.62 V, 125 C; and the tt and ff sign-off corners) through the rail_loop deck's circuit.

| Change | Worst margin of the nine | ss, 1.98 V, −40 C, TRIM 31 | Crossover at ss, 1.62 V, −40 C, TRIM 31 / 0 | rail_history at ss |
|---|---|---|---|---|
| before: Miller capacitor 42 x 42 um, nulling resistor l = 3 | 53.2 deg | 53.2 deg at 22.5 MHz | 11.15 / 12.53 MHz | 6.44 mV |
| Miller 44 x 44 um, resistor l = 2.7 | 61.6 deg | 61.6 deg at 20.5 MHz | 10.23 / 11.34 MHz | 7.71 mV |
| Miller 45 x 45 um, resistor l = 2.5 | 64.7 deg | 66.8 deg at 19.1 MHz | 9.70 / 10.65 MHz | not run |
| Miller 48 x 48 um, resistor l = 3 | 58.4 deg | 58.4 deg at 22.6 MHz | 10.25 / 11.53 MHz | not run |
| amplifier tail 20 um wide (about 100 uA), resistor l = 2.2 | 53.6 deg | 58.7 deg at 20.0 MHz | 10.97 / 12.08 MHz | not run |
| kept: feed-forward capacitor 5 x 5 um (0.05 pF) from SENSE to FB | 71.0 deg | 79.7 deg at 23.6 MHz | 10.93 / 12.26 MHz | 6.21 mV |
| feed-forward capacitor 8 x 8 um (0.13 pF) | 71.0 deg | 71.0 deg at 32.7 MHz | 13.05 / 15.40 MHz | 6.13 mV |
| feed-forward capacitor 12 x 12 um (0.30 pF) | 60.5 deg | 60.5 deg at 38.8 MHz | 17.67 / 20.48 MHz | 5.98 mV |

About two dozen pairs of Miller capacitor and nulling resistor were run (Miller 36 to 52 um square, resistor l = 2 to 5). Every one that gave 55 degrees at the failing point lowered the crossover at ss, 1.62 V, −40 C and TRIM 31, where the rail's memory of the previous period is judged, below its 11.15 MHz. Miller 44 x 44 um with l = 2.7 left a 9% slower loop there, and the rail_history bench at ss went from 6.44 to 7.71 mV, 20% worse, over the tenth that a listed miss may move, so it was left out. More amplifier current (tails 20 and 24 um wide) with a resistor of l = 2.2 or 2.5 gained no margin: 48 to 54 degrees at worst.

A feed-forward capacitor across the divider's upper part compensates the divider. The 8 x 8 um one makes it flat: at ss, 1.98 V and −40 C its transfer stays within 0.6 dB and 2 degrees of its dc value up to 1 GHz, and the worst margin over every crossing was 80.1, 71.0 and 79.2 degrees at tt, ss and ff. It also raised the crossover at ss, 1.62 V and −40 C by 17%. The rail's listed misses moved the right way in its .ci/run (commit d5a5d7f, stopped after signoff/dalpwm.toml's rows): rail_history 3.50, 6.13 and 3.59 mV, rail_supply_step 49.0, 51.3 and 49.0 mV, history_rail 0.55, 7.58 and 0.60 mV. But history_width at ss came to 0.626 LSB against 0.561 in the .ci/run of commit 153dec1, 11.6% worse, over the tenth, so it was left out. The same circuit through `signoff sim` at ss had given 0.586 LSB, so that figure moves by several hundredths of an LSB between runs of one circuit; this was not traced.

The 5 x 5 um capacitor holds the divider's lag at ss, 1.98 V and −40 C to at most 10 degrees (against 41 without it) and leaves the crossover at ss, 1.62 V and −40 C within 2% of its value without it. Side by side through `signoff sim` at ss on two clean clones, the function bench gave history_width 0.567 LSB without the capacitor and 0.578 LSB with it, and history_rail 9.89 and 8.48 mV.

## Result

In the .ci/run of commit b2dacda the worst margin over every crossing is 75.0, 79.0 and 71.0 degrees at tt, ss and ff, each at 1.98 V, 125 C and TRIM 0 (crossover 11.0, 10.7 and 11.2 MHz), and 76.2, 87.5 and 71.0 degrees at the sign-off corners; the scratch runs give a gain margin of at least 22 dB. The listed misses, against the .ci/run of commit 153dec1: history_width 0.053, 0.585 and 0.027 LSB at tt, ss and ff (0.079, 0.561 and 0.016), 4.3% worse at ss, within the tenth, and 0.011 LSB more at ff, where the row is met; history_rail 0.63, 8.47 and 0.84 mV (0.83, 9.88 and 1.31); rail_history_spread 3.49, 6.21 and 3.70 mV (3.66, 6.44 and 3.72); rail_supply_step 54.6, 56.1 and 53.8 mV (63.6, 67.3 and 60.5); tail_headroom unchanged, −25.4 mV at ss, because its deck holds the ring on an ideal rail. Every other row holds as before. The rail's output impedance peaks at 72.6, 52.4 and 93.6 Ohm (`signoff sim` of rail_impedance on commit b2dacda; 101, 72 and 122 Ohm on commit b26b46a).

Runs: the rail_loop deck through `signoff sim signoff/dalpwm.toml rail_loop --corner tt`, `ss` and `ff` on commits 9a2e08d (before), 1fb0e8c (8 x 8 um) and b2dacda (5 x 5 um); the attempts' nine points, the full crossings of the 5, 8 and 10 x 10 um capacitors (71.0, 71.0 and 64.7 degrees at worst), and the divider's transfer from a scratch script outside the repository that runs the rail_loop deck's circuit with a given rail_reg at a given process, supply, temperature and code; rail_history at ss on the tree of commit 9a2e08d with rail_reg edited to each regulator of the table that has a figure there; rail_history, rail_supply_step, rail_impedance and function through `signoff sim` at single corners on commit 1fb0e8c; function at ss on a clean clone of commit 9a2e08d and on one of commit d5a5d7f with the capacitor edited to 5 x 5 um, as in commit b2dacda, and rail_history and rail_supply_step at ss on the latter; rail_impedance at each corner on commit b2dacda; the .ci/runs named above. All on extracted ring_core with trim_dac and rail_reg from their schematics.
