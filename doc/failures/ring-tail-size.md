# Longer or wider ring tails over the power budget

A tail of 128/1 in place of 48/0.5 gave 80 mV more tail headroom at ss, 1.62 V, −40 C and TRIM 31, but the stage then needed 193 uA for 150 ps at tt and 1.8 V instead of 137 uA. The tail's drain capacitance holds the tail node up at a crossing, and the same charge is taken from the pair's current just when the outputs must switch. The load step also grew, to 23% at ss and TRIM 31. Tails of 144/0.5 and 192/0.5 gave 21 mV and 34 mV of margin at 1.05 times the current that ss needs at 27 C, but needed 203 uA and more at tt, which puts the ring tails near 2.9 mW and the analog power over 4 mW.

The tail became 100/0.5 (W/L 200, 25 fingers of 4 um), with the trim DAC's bias diode at 27.3/0.5. It needs 177 uA at tt for 150 ps. Found with the tail_headroom and ring_itail block benches at ss and tt, schematic.
