# Ring could not be trimmed at ss

The first ring stage had a tail of 16/0.5 (W/L 32). At ss the tail node sat near 70 mV at the crossings, so the tail device was in triode and more bias current barely sped the stage: ss at 27 C needed about 316 uA for 150 ps, ss at −40 C and 1.62 V could not reach it at any current, and the trim DAC's 72 to 160 uA left ss at a 340 ps step. At −40 C, TRIM 31 gave a step near 450 ps, so code 200 ran past the CLKIN period and the function and linearity benches stopped at ss.

The tail was widened to 48/0.5 (W/L 96, Vdsat near 0.1 V), the bias diode in trim_dac to 12/0.5 so each tail still carries four times its current, and the input pair moved to 6.8/0.15 for a lower Vgs. ss at 27 C now needs 203 uA and ff at 27 C 113 uA. The DAC became 4 × (23 + TRIM) units of 1.03 uA (95 to 222 uA), which reaches 150 ps at ss (27 C) by TRIM 28 and at ff (27 C) from TRIM 3, with under 1% to spare at each end. Found in the whole-circuit sign-off run at ss and the ring block bench, schematic.

This is still short at ss itself (1.62 V, −40 C): TRIM 31 gives a 346 ps step, and in the function bench codes 255 and 64 come 2.35 and 1.10 LSB short of CODE × step + offset, so the long pulses see a faster ring than the trim codes do. The function_corners row stays open at ss with these figures.

With the tail at 100/0.5 and the trim DAC at 100/27.3 × (33 + TRIM) units of 1.03 uA (124 to 242 uA), ss at 1.8 V and 27 C reaches 150 ps at code 27 and ff passes it between codes 3 and 4, with at most 2.1% of delay a code (ring bench with the DAC, schematic, without the wiring of the drawn ring). At ss, 1.62 V, −40 C and TRIM 31 the least tail Vds − Vdsat is 7 mV, still short of the 50 mV that the architecture asks, and TRIM 31 gives a 313 ps step there. The held ring also draws 23% less than the running ring at that point, for the reason given in the note on the held ring.
