# A slow loop with a resistive rail still drifted each period

A rail whose impedance is flat from well below a period's rate up to the decoupling's corner would settle each hold and release step within a few ns, and the loop would only trim the average level. This was tried with a 2000/0.5 pass device, a 30 pF Miller capacitor with about 670 Ω of nulling resistance and a 2.2 uA amplifier tail, which put the crossover near 65 kHz at ss with 91 degrees of margin.

The impedance at ss and TRIM 31 was flat near 41 Ω from 1 MHz to 10 MHz, with its peak at 49 Ω, so the pass device gave only about 24 mS at 1.87 mA (its gate sits 0.75 V below VDD at −40 C, in moderate inversion). A release at ss then moved VRAIL by about 12 mV, settling with the 3.3 ns of 41 Ω and 80 pF. In the rail_history bench the spread at the releases was 5.5 mV at ss (6.5 mV with 20 pF of decoupling), against 7.3 mV for the regulator as drawn. Even at 65 kHz the loop moved the level by about 1 mV over each 95 ns run, so the releases drifted with the pattern of the runs before them. For 0.1 mV a period the crossover would have to sit near 6 kHz, with a Miller capacitor of hundreds of pF or a tail well under 1 uA, which was not pursued. The supply gain at 1 MHz rose from −18 dB to −1 dB.

Found with the rail_loop, rail_impedance and rail_history decks at ss on a copy of rail_reg with these sizes, on the tree of commit 8b56f2b, extracted ring_core with trim_dac and the changed rail_reg from their schematics.
