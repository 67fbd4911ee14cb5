# A rail clamp can't take the held-running step at ss

The rail's memory of the previous period is the response of VRAIL to the step in ring current at each hold and release. The tail_headroom bench gives that step on the extracted ring:

| Corner | Held, TRIM 0 | Running, TRIM 0 | Held, TRIM 31 | Running, TRIM 31 |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1112.1 uA | 1094.8 uA (−1.6%) | 2225.7 uA | 2323.4 uA (+4.4%) |
| ss, 1.62 V, −40 C | 953.8 uA | 1028.2 uA (+7.8%) | 1864.8 uA | 2155.9 uA (+15.6%) |

The rail_impedance bench gives the regulator's output impedance with the held ring at TRIM 31 as 61 Ω at 10 MHz and 60 Ω at 30 MHz at ss, with a peak of 67 Ω (91 Ω at tt and 110 Ω at ff). Above about 60 MHz it is the 80 pF of decoupling. The pass device carries 2.23 mA at tt with a gm of 13.0 mS, and at ss it sits in triode (Vdsat 0.24 V against 0.17 V across it) with a gm of 11.7 mS and an output conductance of 5.9 mS.

The shortest hold at ss is about 5 ns, so the step of a hold must have settled to 0.3 mV within 5 ns. For the 291 uA step at ss and TRIM 31 that is an impedance of about 1 Ω up to about 30 MHz, sixty times below what the rail shows there. The decoupling alone reaches 1 Ω at 30 MHz only at about 5 nF. A shunt device beside the Miller loop adds at most I/(n·kT/q) of conductance at a standing current I, about 7 mS for 0.2 mA in weak inversion at −40 C. A local amplifier would then need a gain of about 140 at 30 MHz (a gain-bandwidth of about 4 GHz) to reach 1 S. A shunt also gives up no more than the current that it carries, so at a release it stops helping once the step exceeds its standing current. The step at ss is 291 uA, and analog power at tt (3.62 mW of 4 mW in the CI run of commit 4511c47) leaves about 0.2 mA for every standing current that is added.

At tt the 98 uA step would need about 10 Ω at 30 MHz for 1 mV, which a clamp of about 0.12 mA with a local gain near 30 at 30 MHz could give within the power that is left. It was not built, because the rows fail at ss, where no clamp within the budget reaches. The held ring's current can't be matched to the running ring's by a fixed correction either, because the step changes sign between ff and ss and with the trim code (design failure note "Held ring draws less than the running ring at ss").

This stays open. The held and running currents come from `signoff sim signoff/dalpwm.toml tail_headroom --corner ss` and `--corner tt` on commit 8b56f2b, and the impedance from `signoff sim signoff/dalpwm.toml rail_impedance --corner tt,ss,ff` on commit dc0ca39, extracted ring_core with trim_dac and rail_reg from their schematics. The pass device's operating point comes from a deck of the same circuit on the same tree.
