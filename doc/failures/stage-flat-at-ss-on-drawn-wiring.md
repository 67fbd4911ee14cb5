# Stage went flat at ss on the drawn wiring

With the cross-coupled pair at 2.4/0.35 (0.3 of the 8/0.35 loads), the schematic stage needs 301 uA for a 150 ps stage at ss, 1.8 V and 27 C with 10 fF of wiring on every ring node, and at 15 fF the search goes flat at 452 uA (the delay falls no faster than the 0.2 power of the current, because the tail has left saturation). The capacitance map (the ring stage map, "Trim range") shows that this stage trims the ss end only up to about 7 fF of equivalent wiring, while the fourth and fifth drawings of ring_core reached 13.6 and 11.0 fF. At 10 fF the present stage also needs 542 uA at ss, 1.62 V and −40 C and is flat there, so the step at the ss corner would follow VRAIL rather than the trim code.

A stronger cross-coupled pair sharpens each crossing, so the stage reaches 150 ps at a lower tail current, and it widens the tail headroom at ss because the outputs swing less far below the crossing. With the pair at 3.2/0.35 (0.4 of the loads) the map gives 291 uA at ss_trim and 382 uA (slope −0.25, not flat) at ss with 10 fF, at almost the same current at tt (211 against 207 uA). The stage_hysteresis bench sweeps a stage's input up and down at 100, 200 and 350 uA and finds no shift of the output crossing at tt, ss and ff, while the same bench with the pair at twice the loads shows 20.5 mV.

On the sixth drawing of ring_core (10.5 fF of equivalent wiring) the tail-current search needs 214 uA at tt, 289 uA at ss_trim (slope −0.46) and 161 uA at ff_trim. trim_dac became 100/37.8 × (26 + TRIM) units of 2.06 uA (design failure note "Tail bias bowed the widths" for why the diode carries twice the first figure), 142 to 311 uA a tail, which puts ff_trim near TRIM 3.5 and ss_trim near TRIM 27.

Found with `make ring_map` (schematic), `signoff sim signoff/ring.toml ring_wiring --corner tt` and the ring_itail search at ss and ff, 1.8 V, 27 C on the extraction (a configuration of two extra corners kept outside the tree), and `signoff sim signoff/dalpwm.toml stage_hysteresis --corner tt,ss,ff`.
