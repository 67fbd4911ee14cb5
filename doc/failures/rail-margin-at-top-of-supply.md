# Rail loop lost its margin with slow silicon at the top of the supply

The rail amplifier's phase margin was 53.2 degrees at ss, 1.98 V and −40 C with TRIM 31 (53.6 at the production code 28), against at least 55 at every crossing of the supply and temperature ranges. At tt and ff the worst crossing was 1.98 V and −40 C with TRIM 0, 57.5 and 57.4 degrees. The rail_loop deck ran only at the three sign-off corners, where slow silicon always has the lowest supply, so it never showed this. It now also sets its own supply and temperature and takes the worst margin over 1.62 and 1.98 V with −40 and 125 C on each process, at TRIM 0, 31 and the production codes, as the project row rail_phase_margin_crossings.

## Cause

With 1.98 V the pass device leaves triode, so the loop gain at dc at ss rises from 39 to 55 dB and the crossover moves from 11.7 to 22.5 MHz. Two poles sit near there. One is the rail's own, the pass device's gm over the 80 pF, about 20 MHz at that point by the rail's transfer from the gate in the same run. The other is in the feedback path: the divider's 290 kOhm with the input pair's gate and the resistors' own capacitance is a distributed RC whose transfer from SENSE to FB had fallen by 2.4 dB and lagged 41 degrees at 25 MHz, and 19 degrees already at 10 MHz.

## Attempts

Each was run at nine points (ss at 1.98 V, −40 C, TRIM 31; tt and ff at 1.98 V, −40 C, TRIM 0; ss at 1.62 V, −40 C, TRIM 0 and 31; ss at 1.62 V, 125 C; and the tt and ff sign-off corners) through the rail_loop deck's circuit.

| Change | Worst margin of the nine | ss, 1.98 V, −40 C, TRIM 31 | Crossover at ss, 1.62 V, −40 C, TRIM 31 / 0 | rail_history at ss |
|---|---|---|---|---|
| before: Miller capacitor 42 x 42 um, nulling resistor l = 3 | 53.2 deg | 53.2 deg at 22.5 MHz | 11.15 / 12.53 MHz | 6.44 mV |
| Miller 44 x 44 um, resistor l = 2.7 | 61.6 deg | 61.6 deg at 20.5 MHz | 10.23 / 11.34 MHz | 7.71 mV |
| Miller 45 x 45 um, resistor l = 2.5 | 64.7 deg | 66.8 deg at 19.1 MHz | 9.70 / 10.65 MHz | not run |
| Miller 48 x 48 um, resistor l = 3 | 58.4 deg | 58.4 deg at 22.6 MHz | 10.25 / 11.53 MHz | not run |
| amplifier tail 20 um wide (about 100 uA), resistor l = 2.2 | 53.6 deg | 58.7 deg at 20.0 MHz | 10.97 / 12.08 MHz | not run |
| kept: feed-forward capacitor 8 x 8 um (0.13 pF) from SENSE to FB | 71.0 deg | 71.0 deg at 32.7 MHz | 13.05 / 15.40 MHz | 6.13 mV |
| feed-forward capacitor 12 x 12 um (0.30 pF) | 60.5 deg | 60.5 deg at 38.8 MHz | 17.67 / 20.48 MHz | 5.98 mV |

About two dozen pairs of Miller capacitor and nulling resistor were run (Miller 36 to 52 um square, resistor l = 2 to 5). Every one that gave 55 degrees at the failing point lowered the crossover at ss, 1.62 V, −40 C and TRIM 31, where the rail's memory of the previous period is judged, below its 11.15 MHz. Miller 44 x 44 um with l = 2.7 left a 9% slower loop there, and the rail_history bench at ss went from 6.44 to 7.71 mV, 20% worse, over the tenth that a listed miss may move, so it was left out. More amplifier current (tails 20 and 24 um wide) with a resistor of l = 2.2 or 2.5 gained no margin: 48 to 54 degrees at worst.

The feed-forward capacitor across the divider's upper part makes the divider a compensated one: at ss, 1.98 V and −40 C its transfer stays within 0.6 dB and 2 degrees of its dc value up to 1 GHz. It removes the feedback path's lag at every crossing, so the margin rises while the crossover at the history corner rises too. A larger one overshoots the divider and raises the crossover until the margin falls again.

## Result

Worst margin over every crossing, with the crossover at that point: 80.1 degrees at tt (1.98 V, −40 C, TRIM 31, 30.5 MHz), 71.0 at ss (1.98 V, −40 C, TRIM 31, 32.7 MHz) and 79.2 at ff (1.98 V, 125 C, TRIM 0, 12.1 MHz); the gain margin is at least 19 dB. At the sign-off corners the margin is 83.8, 94.2 and 79.2 degrees. The listed misses on the rail moved the right way: rail_history 3.50, 6.13 and 3.59 mV at tt, ss and ff (3.66, 6.44 and 3.72 before), rail_supply_step 49.0, 51.3 and 49.0 mV (63.6, 67.3 and 60.5), the rail's output impedance peak 63.8, 46.8 and 80.7 Ohm (101, 72 and 122 Ohm on commit b26b46a), and history_rail at ss 7.59 mV (9.88 mV in the .ci/run of commit 153dec1). history_width at ss moved from 0.561 to 0.586 LSB, 4.5% worse, within the tenth that a listed miss may move; the model's trim task there picked TRIM 28 in place of 29.

Runs: the rail_loop deck through `signoff sim signoff/dalpwm.toml rail_loop --corner tt`, `ss` and `ff` on commits 9a2e08d (before) and 1fb0e8c (after); the attempts' nine points, the full crossings of the kept and the 10 x 10 um capacitor (64.7 degrees at worst), and the divider's transfer from a scratch script outside the repository that runs the rail_loop deck's circuit with a given rail_reg at a given process, supply, temperature and code; rail_history, rail_supply_step, rail_impedance and function through `signoff sim` at single corners on the tree of commit 1fb0e8c, and rail_history at ss on the tree of commit 9a2e08d with rail_reg edited to each regulator of the table that has a figure there. All on extracted ring_core with trim_dac and rail_reg from their schematics.
