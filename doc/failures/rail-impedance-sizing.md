# Wider pass device and faster amplifier kept the rail's impedance peak

The rail's memory follows its output impedance between the loop's crossover and the decoupling, about 10 to 30 MHz, where the hold and release steps of the ring must settle within the shortest hold. Two sizes were swept in the rail_impedance, rail_loop and rail_history decks, with the held ring at TRIM 31 for the impedance.

| Change | Impedance peak, ss / tt | At 10 MHz, ss | Phase margin, tt / ss | rail_history at ss |
|---|---|---|---|---|
| as drawn: pass 400/0.5, amplifier tail 41 uA | 66.6 / 90.8 Ω | 61.0 Ω | 76.4 / 82.2 deg | 7.3 mV |
| pass 1000/0.5 | 89.3 / 120.7 Ω | 52.3 Ω | 75.9 / 78.9 deg | not run |
| pass 2000/0.5 | 111.7 / 146.4 Ω | 53.1 Ω | 72.3 / 71.7 deg | 6.6 mV |
| pass 4000/0.5 | 145.5 / 159.0 Ω | 66.8 Ω | 66.4 / 61.4 deg | not run |
| amplifier tail 82 uA | 72.1 / 101.5 Ω | 51.5 Ω | 62.5 / 72.9 deg | 5.5 mV |
| amplifier tail 165 uA | 80.1 / 123.7 Ω | 42.9 Ω | 47.3 / 56.3 deg | not run |

A wider pass device leaves triode at ss and raises the loop gain at dc there (44 dB to 64 dB at 2000/0.5), but its gate capacitance to VDD takes a growing share of the gate from the Miller capacitor, so less of its gm reaches VRAIL at high frequency and the peak rises. A larger amplifier current raises the crossover (8.6 to 13.8 MHz at tt and TRIM 0 for twice the current) and lowers the impedance at 10 MHz, but the peak moves up in frequency and grows as the margin falls. Neither moves the peak by the factor of tens that the history rows need at ss (design failure note "A rail clamp can't take the held-running step at ss"). The 82 uA tail was kept all the same, because the faster loop removes the step sooner: the rail_history spread at ss fell from 7.3 mV to 5.5 mV and the function bench's history figure at ss from 0.99 LSB to 0.69 LSB, for 0.07 mW.

Found with the rail_loop, rail_impedance and rail_history decks at tt and ss, on a copy of rail_reg with the named size changed, on the tree of commit 8b56f2b, extracted ring_core with trim_dac and rail_reg from their schematics.
