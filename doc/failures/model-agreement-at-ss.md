# Model agreement at ss

At ss, 1.62 V and −40 C the model's width of code 64 missed the whole circuit's by more than 0.5 LSB in three tries, while tt and ff agreed within 0.5 LSB. Every try trimmed to TRIM 31 and compared against the whole circuit at a 20 ps step (model bench).

| Delays taken from | ss error (LSB) |
|---|---|
| the first two laps after each release, three starts released one after another in one run with 4 ns holds | +1.45 to +1.99 |
| the same laps, each start released from a held operating point | +1.46 to +1.99 |
| every lap over the nine that code 64 spans at ss, each start from a held operating point | +0.56 to +1.08 |

Two effects that a model of fixed stage delays can't carry lie under it. The transistors give code 64 from start 0, which follows the long hold after reset, about 0.2 ns longer than from starts 1 and 2, which follow a code-64 pulse, so the rail's memory of the previous period (the history rows) alone spreads the widths by 0.45 LSB. The ring also speeds up over a pulse as VRAIL settles from the held to the running load, by about 0.7% between the first laps and the later ones, because at ss the tail and input pair have no headroom left and the stage delay follows the rail. A 4 ns hold between releases left the rail unrecovered and slowed the first edges by 40%, which is why each start now has a run of its own.

The row stays open with the rail and headroom rows of ss. A constant ring load would remove both effects.
