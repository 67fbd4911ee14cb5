# Crossings

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and hot. The specification's ranges also allow the crossings below, so each block's shortest bench and the tester's procedure were run there once with `make crossings` (benches/crossings.toml), at commit 17cc9f1 with the benches of the following commit, on the extracted ring_core and the schematics of trim_dac and rail_reg. None of this runs in CI. The rail_loop deck itself now takes every crossing of 1.62 and 1.98 V with −40 and 125 C on each process in CI (the project row rail_phase_margin_crossings), and its figures in the design document supersede the rail_loop rows below, which come from the regulator of that commit.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss | ss | 1.62 V | −40 C | high |
| ff_low_supply | ff | 1.62 V | 125 C | low |
| ss_passives_low | ss | 1.62 V | −40 C | low |
| ff_passives_high | ff | 1.98 V | 125 C | high |

## Block benches

| Figure | ss | ff_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| rail_loop phase margin, TRIM 0 / 31 (deg) | 89.4 / 92.9 | 88.6 / 91.4 | 83.2 / 86.8 | 82.9 / 89.2 |
| rail_loop crossover, TRIM 0 / 31 (MHz) | 7.2 / 6.2 | 2.9 / 2.2 | 8.1 / 7.0 | 7.1 / 7.1 |
| rail_loop VRAIL, TRIM 0 / 31 (V) | 1.4484 / 1.4474 | 1.4444 / 1.4410 | 1.4484 / 1.4474 | 1.4476 / 1.4454 |
| bias, worst VRAIL error (mV) | 2.6 | 9.0 | 2.6 | 9.0 |
| bias, tail current TRIM 0 / 31 (uA) | 197 / 313 | 202 / 319 | 197 / 313 | 206 / 324 |
| bias, largest DAC step (%) | 1.88 | 1.89 | 1.88 | 1.88 |
| tail_headroom margin, TRIM 0 / 31 (mV) | −5.1 / −55.2 | 283.0 / 127.0 | −5.1 / −55.2 | 279.2 / 124.2 |
| tail_headroom load step, worse code (%) | 28.2 | 2.9 | 28.2 | 4.1 |
| rail_history VRAIL spread at release (mV) | 9.28 | 3.09 | 7.84 | 4.70 |
| rail_history ripple (mV) | 27.1 | 4.2 | 28.2 | 6.5 |
| rail_startup VRAIL settled (V) | 1.4480 | 1.4425 | 1.4480 | 1.4463 |
| rail_startup overshoot (mV) | 61.8 | 58.3 | 55.8 | 74.0 |
| rail_startup TAPP0 edges in 20 ns | 5 | 9 | 5 | 10 |
| ring deck first-edge errors, TRIM 0 and 31, starts 0 and 2 | 0 | 0 | 0 | 0 |
| ring deck worst DCD (ps) | 26.8 | 11.9 | 26.8 | 15.1 |

The tail_headroom and ring decks hold the ring on an ideal 1.45 V rail, so the resistor and capacitor corners do not move them. With 1.62 V on ff the pass device runs in triode, the loop gain at DC falls to 27 to 29 dB and the crossover to 2.2 to 2.9 MHz, and VRAIL settles 9 mV low at TRIM 31. The rail_history spread and the tail headroom at ss miss their rows (1 mV and 50 mV) at the crossings as they do at the sign-off corners, for the reasons given in the design failure notes on the held ring and on the rail memory, and the ripple at ss (27 to 28 mV) exceeds the 20 mV budget.

## Tester's procedure

| Crossing | Result |
|---|---|
| ss, 1.62 V, −40 C | fails: at TRIM 16 the code 200 pulse had not ended a period after CLKIN, so the procedure stops at its first trial |
| ff, 1.62 V, 125 C | TRIM 0, step 290.7 ps (TRIM 1 gives 287.5 ps); 392 s of CPU |

A part is trimmed at 1.8 V and 27 C, so neither result sets the production code. They show that the extracted ring at ss and −40 C runs too slowly for the procedure to work there at all, and that at ff and 125 C with 1.62 V the bottom of the trim range is already faster than 300 ps.
