# Wider diode loads cost more current than headroom

Loads of 16/0.35 and 24/0.35 (cross-coupled devices kept at 0.3 of the loads) raised the crossing level, and at a fixed tail current the least tail Vds − Vdsat at ss, 1.62 V, −40 C rose by 24 mV with the 16 um loads. Their gate capacitance sits on the ring nodes, so the tail current for 150 ps at ss and 27 C rose from 181 to 203 uA (16 um) and 246 uA (24 um). Measured at 1.05 times that current, which is where TRIM 31 lands, the margin moved from −23 mV to −17 mV and −33 mV.

The loads stay at 8/0.35. Found with the tail_headroom (ideal tail bias) and ring_itail block benches at ss, schematic.
