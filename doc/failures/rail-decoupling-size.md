# More decoupling alone did not shorten the rail memory

Widening the decoupling from 20 pF to 40, 80 and 120 pF, with an 800/0.35 pass device and a 40 uA first stage, lowered the spread of VRAIL at release only slowly (3.7, 2.5 and 1.9 mV at tt and TRIM 0), and each step pulled the output pole down, so the loop's crossover could not rise with it. The output impedance peak sits where the loop's inductive rise meets the decoupling, at roughly 1/sqrt(gm · 2π · crossover · C), so the capacitance enters under a square root.

The decoupling stays at 80 pF, stacked on two footprints, with the loop brought to 7 to 8.5 MHz by the first-stage current. Found with the rail_history and rail_loop benches at tt, schematic.
