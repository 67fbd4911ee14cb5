# Tap converters' delays spread widely at ss

At ss (1.62 V, −40 C) the eight tap converters' delays from their stages' crossings spread so far between mismatch samples that the DNL, which three starts average over only three of the eight intervals, came near the limit. With the dnl bench at ss over 60 mismatch samples (`signoff sim signoff/dalpwm.toml dnl --corner ss --samples 60`, commit beccfab with the bench's converter print of commit 69e0fec), the worst DNL was 0.502 LSB at sample 59 and 0.488 LSB at sample 48, and the converter delays of a sample spread by 64 to 371 ps, 224 ps on average. The specification's 30 samples happen to hold their worst at 0.434 LSB.

## Cause

Each converter is a five-transistor amplifier of 25 uA with a PMOS mirror, followed by two inverters. At ss and −40 C the mirror node sits low and the amplifier output rises slowly, about a nanosecond from crossing to tap edge, and the drawing adds several fF of wiring to that output (2.4 fF to the mirror node, 1.6 fF to the first inverter's output, 2.3 fF to the rails in the extracted ring_core). On a ring at 150 ps a stage (the converter bench's fixture with ideal rail and bias, at ss, seed by seed with the kit's mismatch), the schematic converters answered after 305 ps with a spread of 12.5 ps one sigma, and the extracted ones after about 1000 ps with 76 ps; with the extracted wiring inside the converters left out the delay was 378 ps and the spread 15 ps. A slow output turns every current mismatch into time, and the two amplifier tails, 5/1 devices in moderate inversion, were the largest part of it.

## Attempts

On the same fixture at ss with the device lines edited in the extracted netlist, one sigma of the eight delays averaged over six mismatch seeds, against 76 ps:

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

The mirror and inverters are as before, and the two amplifier tails are 13/4 from a 4.5/4 bias diode in trim_dac, about 30 uA each, the diode as long as the tails so that their ratio holds at every corner. On the fixture the extracted converters spread by 21.6 ps one sigma at ss (six seeds) and answer after 720 ps at ss, 560 ps at tt and 470 ps at ff. With the dnl bench at ss over the same 60 samples on the mended drawing, the worst DNL is 0.229 LSB (sample 31), 0.175 LSB over the specification's 30, and the converter delays of a sample spread by 37 to 132 ps, 78 ps on average. The converters draw 466 uA from VDD at tt on the fixture against 381 uA, and dalpwm_core draws 3.76 mW at tt (power bench, `signoff sim signoff/dalpwm.toml power --corner tt` on the working tree), within the 4 mW of the specification.

The same 60-sample run stopped at sample 57 with no DNL: the model's trim task gave code 8 no pulse in its first period after reset at trial code 16. The model's start path followed the start select, and in the reset period a TAPP0 edge fell 14 ps before armed dropped and the select moved to start 2, whose path is 26 ps shorter than start 0's, so the select's fall landed before that edge's rise and left the start flop's clock high. The model now delays each start tap before the select, and that sample gives 0.126 LSB. The case is kept as tests/cases/start_select_race.delays with a test of its own.
