# Narrower hold switch let the ring run

Trying to cut the hold switch's capacitance, a 3 um switch, and later a 6 um standard-threshold switch beside 0.15 um input devices, no longer held the ring at ss and at ff with 1.62 V: four taps started with the wrong polarity. The held stage's high input keeps its input device on in triode, and a switch of similar strength leaves only a few mV of held differential.

The hold switch and its dummy became nfet_01v8_lvt, 5 um, which holds 267 mV of differential at ff and 1.62 V and about 43 mV at the weakest point (ss, TRIM 31). Found with the ring block bench at every corner and start, schematic.
