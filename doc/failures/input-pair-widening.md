# Wider input pair bought no tail headroom

To lift the tail node at the crossings, the input pair was widened from 6.8/0.15 to 12/0.15. At ss, 1.62 V, −40 C with the trim DAC at TRIM 31 the least tail Vds − Vdsat rose by only 5 mV (−41 to −36 mV), while the tail current for 150 ps at tt and 1.8 V rose from 137 to 178 uA. A pair of the same area at 4/0.25 was worse on both counts (−68 mV, and 240 uA at ss instead of 181 uA). At −40 C on ss the pair's Vgs at 100 uA is about 0.79 V, almost all threshold with the source near 0.15 V, so a wider device lowers it little and adds gate capacitance on the previous stage.

The pair stays at 6.8/0.15. Found with the tail_headroom and ring_itail block benches at ss and tt, schematic.
