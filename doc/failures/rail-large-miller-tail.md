# Larger Miller capacitor left a slow tail on the rail

A larger Miller capacitor holds the pass device's gate to VRAIL against the gate's own capacitance to VDD, so it lets a faster amplifier raise the loop's crossover with margin to spare. Three such regulators were run through the function bench at ss, against the one that was kept (3.5 pF, 80 pF of decoupling, 82 uA of amplifier tail):

| Regulator | Phase margin, tt / ss / ff | Crossover, tt | Analog power, tt | function at ss | history_lsb at ss |
|---|---|---|---|---|---|
| kept: 3.5 pF, 4 kOhm, 80 pF, 82 uA | 62.5 / 72.9 / 62.3 deg | 13.8 MHz | 3.69 mW | 1 bad period, −1.04 LSB | 0.69 |
| 14 pF, 4 kOhm, 115 pF, 165 uA | 80.5 / 84.2 / 95.7 deg | 13.6 MHz | 3.79 mW | 1 bad period, −1.12 LSB | 0.46 |
| 5 pF, 2.7 kOhm, 115 pF, 124 uA | 64.1 / 73.8 / 62.6 deg | 10.5 MHz | 3.74 mW | 1 bad period, −1.17 LSB | 0.74 |
| 5 pF, 5.3 kOhm, 115 pF, 82 uA | 67.1 / 74.2 / 71.8 deg | 12.7 MHz | the kept currents, not run | 1 bad period, −1.17 LSB | 0.71 |

The bad period is code 255 after code 255 in every case. With 14 pF the rail remembered a short hold less (in the rail_history bench at ss and TRIM 31, VRAIL 5 ns after a 95 ns run came 1.0 mV above its level after a long hold, against 5.4 mV for the regulator kept), but VRAIL at the releases of the function run crept from 1.4446 V to 1.4505 V over the first six periods after reset, and in the rail_history bench the last release came 2.2 mV above the first after the same long hold (0.4 mV for the regulator kept). The zero of the 14 pF and 4 kOhm sits near 3 MHz, well below the crossover, and the slow pole that pairs with it is the likely cause, though no ac run has confirmed it. The history rows would then depend on the periods well before the last one, and the trim code moved from 29 to 28. The two 5 pF regulators showed no such tail, but gained nothing in the function bench either.

Found with `signoff sim signoff/dalpwm.toml function --corner ss` and the rail_loop, rail_history and power benches on copies of the tree of commit 0d2c3c7 (14 pF), of the same tree with the first 5 pF sizes, and of commit b26b46a with the second, extracted ring_core with trim_dac and rail_reg from their schematics.
