# Held ring draws less than the running ring at ss

At ss, 1.62 V, −40 C and TRIM 31 the held ring draws 1.49 mA from VRAIL and the running ring 1.82 mA, a step of 23%. In the held stage the hold switch and the input device share the tail current, so both outputs sit near 0.6 V. The next stage then sees two low inputs, its tail node falls to a few mV and it draws almost nothing, and the two stages after it are partly starved as well. Statically the pair's Vgs (0.79 V) and the load's Vsg (0.87 V) at 100 uA add up to more than VRAIL, so no sizing of the loads, pair or tail keeps that stage's tail in saturation there. At ff and 125 C the step has the other sign (−5.3% at TRIM 0), because the held tails sit higher than the running average and the tail's output conductance is high at L = 0.5.

This is open. The held stage would have to be switched fully, which needs a hold switch several times wider than the input device. Found with the tail_headroom block bench at ss and ff, schematic.
