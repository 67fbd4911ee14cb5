# Drawn ring too slow for the trim range

The C-only extraction of the drawn ring_core, with a 6.8/0.15 pair, 8/0.35 loads and a tail of 96/0.5 or 100/0.5, carries about 18 fF of wiring on every ring node, against none in the schematic. On the extracted ring with the 96/0.5 tail the tail current for 150 ps at 1.8 V and 27 C is 322 uA at tt and 228 uA at ff, and ss does not reach 150 ps at any current (the search stops near 187 ps, where more current no longer speeds the stage). With the 100/0.5 tail and the trim DAC's 124 to 242 uA, ss at 1.62 V, −40 C and TRIM 31 gives a 520 ps step and a least tail Vds − Vdsat of −18 mV. At tt, 322 uA a stage would also take the ring alone past 4 mW.

This is open. The trim range and the power budget both need the ring wiring near the few fF that the schematic sizing assumed, or a stage sized for the drawn wiring, which the sizings tried here do not give (with the wiring of an earlier extraction added to the schematic ring, loads of 8, 16 and 24 um needed 309, 296 and 320 uA at tt). Found with the ring_itail and tail_headroom block benches at tt, ss and ff, extracted.

The trim DAC was then re-ranged for the extracted ring, to 100/25.2 × (52 + TRIM) units (213 to 339 uA a tail). In the .ci/run of commit 57a25b9 the tester's procedure picks TRIM 27 at tt (301.1 ps) and TRIM 3 at ff (301.9 ps), but ss stops at 391.5 ps at TRIM 31, and the analog power at tt's code is 5.44 mW against 4 mW. At ss, 1.62 V and −40 C the step is 459 ps, so code 255 lasts 116 ns and function_corners counts 4 bad periods there. The step, the power and the ss corner all wait for a drawing with far less wire on the ring nodes, or a stage sized for it.
