# Wider hold switch halved the held-running step at ss but slowed the stage

In the held stage the hold switch and the input device share the tail current, so both outputs sit low and the next stage draws little at ss (design failure note "Held ring draws less than the running ring at ss"). A hold switch several times wider than the input device takes the whole tail current, and the next stage then sees a full input. The switch and its dummy were widened from 5/0.15 to 20/0.15 and 40/0.15 in ring_stage, and the tail_headroom bench was run on the schematic ring.

| Hold switch | Running against held, ss, TRIM 0 / 31 | tt, TRIM 0 / 31 | ff, TRIM 0 / 31 | Stage delay at ss, TRIM 31 | at tt, TRIM 31 |
|---|---|---|---|---|---|
| 5/0.15, as drawn | +8.8 / +22.1% | −1.3 / +4.9% | −2.7 / −1.1% | 128.8 ps | 99.7 ps |
| 20/0.15 | +6.4 / +10.8% | −1.4 / +3.2% | −2.6 / −1.4% | 157.4 ps | 118.3 ps |
| 40/0.15 | +5.8 / +10.5% | −1.2 / +3.0% | −2.3 / −1.3% | 194.5 ps | 143.2 ps |

The step at ss and TRIM 31 halves with the 20/0.15 switch and goes no further, because what is left is the running ring's own deficit at the crossings, where its tails leave saturation. The switch's drain adds to a ring node's capacitance, and the stage is about 20% slower at 20/0.15 on the schematic, which the drawn ring, already at the power limit, can't buy back with tail current. The stage was left as drawn, and the step at ss remains for the rail.

Found with `signoff sim signoff/dalpwm.toml tail_headroom --corner ss,tt,ff --schematic` on copies of the tree of commit 918d989 with the hold switch widened in spice/ring_stage.sp, ring_stage and trim_dac from their schematics on an ideal 1.45 V rail.
