# Long codes came short of the line at ss

Once the drawn ring trimmed at ss (TRIM 29 from the model's trim task, 331.8 ps a step at 1.62 V and −40 C), the function bench at ss counted two bad periods, both code 255: 1.28 LSB short from start 0 after a code-128 period, and 2.01 LSB short after the shortest hold (code 255 after code 255). Code 255 now ends about 84 ns after CLKIN, so no pulse runs into the next period. The widths of codes up to 200 lie within the 1 LSB of the function row.

VRAIL at the releases of the run sits at 1.450 V, and at each pulse's end it has fallen to 1.428 to 1.433 V. At ss and −40 C the held ring draws less than the running ring, because the held stage's tail and the tails after it sit in triode (design failure note "Held ring draws less than the running ring at ss"), and the capacitance map gives a running current 27% to 60% above the held one there. At each release VRAIL dips into the 80 pF of decoupling before the Miller loop (crossover 6 to 8 MHz) takes the new load, and the ring's delay follows VRAIL at ss. The ring is slowest early in a pulse and speeds up as the rail recovers, so the line through codes 8 and 200 is steeper than the run of edges past code 200, and code 255 falls short. After a short hold the rail has recovered less, which is the history figure of 1.56 LSB.

This is open. The cure is at the rail: the held ring's current matched to the running ring's where the tails stay saturated, and a fast clamp on VRAIL beside the Miller loop that takes the rest of the step within the shortest hold (architecture, "Analog core"). Found with `signoff sim signoff/dalpwm.toml function --corner ss` on commit 32f658d, extracted ring_core.
