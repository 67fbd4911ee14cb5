# Stage stack leaves the tail no headroom at ss and −40 C

Where the running ring crosses, both outputs and both inputs of a stage sit at one level, so the load diode (with the cross-coupled pair), the input pair and the tail stack up across the 1.45 V rail at one current. The stage_stack deck holds one ring_stage in that state, with its tail mirrored from a swept current, and finds the largest tail current at which the tail keeps Vds − Vdsat of 50 mV.

| Corner | Largest tail current with 50 mV margin | Stack of load and pair at 20 uA |
|---|---|---|
| tt, 1.8 V, 27 C | 176 uA | 1009 mV |
| ss, 1.62 V, −40 C | 45 uA | 1281 mV |
| ss, 1.8 V, 27 C | 94 uA | 1140 mV |
| ff, 1.98 V, 125 C | 361 uA | 681 mV |

At ss and −40 C the load's Vsg and the pair's Vgs add up to 1.28 V at only 20 uA, nearly all of it the two thresholds, which leaves the tail 170 mV. The ring on the drawn core needs about 320 uA a tail at tt for 150 ps a stage, and runs at TRIM 31 at ss. The static crossing is harsher than the running ring, whose tail node holds its charge through a short crossing (the tail_headroom bench gives −55 mV at ss and 4 mV at tt TRIM 31 on the running ring), but it bounds what sizing can do. Scaling every width by one factor scales the allowed current and the capacitance that needs it alike, so the ratio stays. Widening the pair alone lowers its Vgs by about 28 mV for each doubling in weak inversion and loads the previous stage, and widening the loads alone lowers Vsg but adds gate capacitance on the node itself; both were tried (design failure notes "Wider input pair bought no tail headroom" and "Wider diode loads cost more current than headroom"). The load length, the device types and the 1.45 V rail are set by the specification, so tail_headroom at ss stays out of reach, and with it the constant rail load that the history rows need there. At ss, 1.8 V and 27 C, where the tester trims, the limit is 94 uA, so a larger trim current there mostly pushes the tails into triode, which is why the step stops near 392 ps at TRIM 31 (step_trimmed). At tt the needed current is near twice the static limit, which is why the held and running ring still differ by 7% of current and the rail remembers the previous period.

Figures from `signoff sim benches/crossings.toml stage_stack --corner tt,ss,ff --schematic`, and at ss with `--at temp=27 --at vdd=1.8`, on the tree of commit f8cc6cd, ring_stage schematic.
