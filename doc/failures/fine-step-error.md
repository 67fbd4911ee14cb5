# Fine-step error above its stretch limit

The fine bench (ring_core schematic from trim_dac at TRIM 16, ideal 1.45 V rail, 30 mismatch samples at tt) gives a worst fine-step error of 0.603 LSB at 3 sigma, against the stretch limit of 0.25 LSB. To find which device group dominates, the bench was run outside CI, at commit 2d3ade1, on copies of the tree in which every device but one group had its mismatch switched off (a mult of 1e12 on the kit model's instance, which scales only the mismatch terms), with trim_dac's mismatch off as well.

| Mismatch on | Fine-step error, 3 sigma of 30 samples (LSB) |
|---|---|
| every device (.ci/run of commit 57a25b9) | 0.603 |
| converters only | 0.604 |
| input pairs only | 0.434 |
| diode loads only | 0.400 |
| cross-coupled pairs only | 0.392 |
| tails only | 0.380 |
| hold switches only | 0.379 |

With the tails or hold switches alone the figure hardly moves from its value with no mismatch at all, about 0.377 LSB. That floor is systematic. The first interval after a release is about 126 ps, where the later ones are about 214 ps, because the released stage's first edge starts from the held level and not from a full swing. Of the random part, the converters dominate: their 1/0.15 input devices set the crossing of each tap edge, and their mismatch alone gives the whole sign-off figure. The input pairs come next.

This is open. The converter input devices would be the first to grow, and a change to the release edge would remove the floor, but both move the ring's load and the first-edge timing of the whole circuit, so neither was made here. Note also that TRIM 16 gives a 203 ps step on the schematic now that the trim range is set for the extracted ring. Found with the fine bench at tt, schematic.
