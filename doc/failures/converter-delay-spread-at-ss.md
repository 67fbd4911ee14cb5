# Tap converters' delays spread widely at ss

At ss (1.62 V, −40 C) the eight tap converters' delays from their stages' crossings spread so far between mismatch samples that the DNL, which three starts average over only three of the eight intervals, came near the limit. With the dnl bench at ss over 60 mismatch samples (`signoff sim signoff/dalpwm.toml dnl --corner ss --samples 60`, commit beccfab with the bench's converter print of commit 69e0fec), the worst DNL was 0.502 LSB at sample 59 and 0.488 LSB at sample 48, and the converter delays of a sample spread by 64 to 371 ps, 224 ps on average. The specification's 30 samples happen to hold their worst at 0.434 LSB.

## Cause

Each converter is a five-transistor amplifier of 25 uA with a PMOS mirror, followed by two inverters. At ss and −40 C the mirror node sits low and the amplifier output rises slowly, about a nanosecond from crossing to tap edge, and the drawing adds several fF of wiring to that output (2.4 fF to the mirror node, 1.6 fF to the first inverter's output, 2.3 fF to the rails in the extracted ring_core). On a ring at 150 ps a stage (the converter bench's fixture with ideal rail and bias, at ss, seed by seed with the kit's mismatch), the schematic converters answered after 305 ps with a spread of 12.5 ps one sigma, and the extracted ones after about 1000 ps with 76 ps; with the extracted wiring inside the converters left out the delay was 378 ps and the spread 15 ps. A slow output turns every current mismatch into time, and the two amplifier tails, 5/1 devices in moderate inversion, were the largest part of it.

## Attempts

On the same fixture at ss with the device lines edited in the extracted netlist (scratch runs of the converter bench's deck by a script outside the repository, not reproducible from it), one sigma of the eight delays averaged over six mismatch seeds, against 76 ps:

| Change | Spread (ps) | Finding |
|---|---|---|
| tap outputs' coupling to VBC moved to ground, or 2 pF on VBC | 80 | not the bias line |
| tails 7/1 (about 35 uA) | 52 | current helps |
| mirror at L 0.3 or 0.5, same ratio | 67, 65 | the mirror's mismatch is not the main part |
| first inverter's pull-down 1.0 to 2.5 um | 64 to 68 | |
| tails 7/2, same current | 66 | length alone, at 25 uA, does little |
| low-threshold mirror 4.7/0.35 | 52 | the mirror node sits higher |
| low-threshold mirror, pull-down 1.5 um, tails 10/3 or 13/4 | 17, 12.5 | |

Drawn with the low-threshold mirror, a 1 to 1.5 um pull-down and 10/3 or 13/4 tails, the spread fell to 14 to 21 ps, but that converter failed elsewhere. At ff, 1.98 V and 125 C its taps stopped switching (no tap edge in the fixture's run, and the model bench's block run stopped with no tap edge after the release): the amplifier output's low level is its tail node, about 1 V there, and the stronger pull-down put the first inverter's threshold below it. At ss one of 60 samples (sample 5) lost codes 1 to 7: the start tap's first edge came 3.28 ns after the release, a ring period late, as when a converter reads the held stage the wrong way; a higher mirror node and a lower inverter threshold move the converter's trip point towards a negative input, which was not measured on its own. Both were left out.

## Fix

The mirror and inverters are as before, and the two amplifier tails are 10/3 from a 3.45/3 bias diode in trim_dac, about 30 uA each, the diode as long as the tails so that their ratio holds at every corner. The length is a compromise between two rows:

| Tails at 30 uA | Spread at ss on the fixture (ps) | fine_step_error at tt (LSB, stretch, 0.25) |
|---|---|---|
| 5/1 | | 0.236 |
| 8/2 | 38.3 | 0.206 |
| 10/3 (kept) | 27.1 | 0.234 |
| 13/4 | 21.6 | 0.348 |

The spreads are one sigma of the eight delays over six seeds on the fixture at ss with the extracted ring, the fine figures three sigma of 30 samples from `signoff sim signoff/dalpwm.toml fine --corner tt` on the working tree with those sizes (schematic, as the row asks). With 13/4 tails the .ci/run of commit ed651e3 ran every row of signoff/dalpwm.toml before it was stopped (its planted faults and signoff/ring.toml did not run): dnl_ss_samples 0.229 LSB over 60 samples at ss (converter delays of a sample 37 to 132 ps apart), dnl 0.175 LSB at ss over the specification's 30, analog power 3.78 mW, but fine_step_error 0.348 LSB, a stretch row that had held at 0.246 LSB. Why the longest tails slow the first lap's steps after a release was not isolated; they put about 7 pF of gate on VBC and larger drain junctions on the tail nodes. 10/3 tails keep the row. In the .ci/run of commit 153dec1, with 10/3 tails, dnl_ss_samples is 0.217 LSB over the 60 samples at ss (converter delays of a sample 36 to 156 ps apart, 86 ps on average), dnl 0.114, 0.204 and 0.123 LSB at tt, ss and ff, fine_step_error 0.234 LSB, analog power 3.79 mW and model_agreement 0.278, 0.207 and 0.372 LSB. history_width at ss, a listed miss, moved from 0.493 to 0.561 LSB and at tt from 0.006 to 0.079 LSB, within its 0.1 LSB; that move was not traced in this work.

The first 60-sample run with 13/4 tails (`signoff sim`, working tree) stopped at sample 57 with no DNL: the model's trim task gave code 8 no pulse in its first period after reset at trial code 16. The model's start path followed the start select, and in the reset period a TAPP0 edge fell 14 ps before armed dropped and the select moved to start 2, whose path is 26 ps shorter than start 0's, so the select's fall landed before that edge's rise and left the start flop's clock high. The model now delays each start tap before the select, and that sample then gave 0.126 LSB. The case is kept as tests/cases/start_select_race.delays with a test of its own.
