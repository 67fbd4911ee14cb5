# Trim step too coarse at code 0

A fixed branch of K = 24 units gave a step of 4.09% of tail current at TRIM 0 at tt, over the 4% that keeps the stage delay within 2.5% per code. Once the ring tail was split into four fingers, the tail also carried only about 3.6 times the bias diode's current, because its drain sits near 0.3 V and the diode's near 0.8 V, so TRIM 16 gave 109 uA in place of 120 uA.

K was raised to 25 and the reference copy widened from 1.5 um to 1.6 um, which gives 3.97% per code and 117 uA at TRIM 16. Found with the bias bench at tt, schematic.
