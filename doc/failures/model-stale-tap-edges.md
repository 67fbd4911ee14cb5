# Model lost pulses when the start changed

The first cut of the real-number model gave no pulse, or a pulse one ring period long, in every period whose start followed a period with a higher start, once it ran on the delays of the extracted ring (converters near 560 ps, edge paths near 650 ps). It passed its tests and the logic bench, whose delay set has 110 ps converters. When the ring stopped, a converter edge that the run had scheduled before the stop was still on its way, and it landed after the held pattern of the next start had been set. TAPP0 then sat low where the held pattern of start 2 has it high, so the end flop missed its first edge.

The model now sets the held pattern after the slowest converter delay, so it lands after any edge still in flight. A test with converter and edge-path delays of the extracted ring and an LFSR start every period holds it. Found with the dnl bench at tt, whose sweep stopped on periods without exactly one pulse.
