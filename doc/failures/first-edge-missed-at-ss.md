# Short codes lost in some mismatch samples at ss

With the drawn ring trimmed at ss (TRIM 29 from the model's trim task), the dnl bench at ss stopped in 7 of its 30 mismatch samples (samples 8, 10, 17, 22, 25, 28 and 30 of the .ci/run of commit b94950f). In sample 8 the model gives no pulse a period for codes 1, 2, 3, 5, 6 and 7, while codes 4 and 8 keep theirs: every code that ends on an edge of a tap other than the start's own within the first ring period is lost. The block run of that sample puts the first converter edge of the released stage 3.42 ns after the release, against 0.83 ns in sample 1. In the .ci/run of commit 4511c47, with the tail bias diode at twice the current, 6 samples still lost codes (8, 17, 22, 25, 28 and 30), and in sample 17 the model's trim task stopped because the first converter edge, interpolated between the two bracketing codes, fell below zero at TRIM 0. The bench now gives the row no value (nan) for a sample that loses any code and prints the lost codes.

## Cause

The converters sat on the even stages, so the start tap's converter read the held stage itself. The held stage is held with OUTP low against a high input, so its input device is on in triode and shares the tail with the hold switch, and at ss and −40 C both outputs sit near 0.6 V only about 30 mV apart. The converter's offset at that common mode is larger than that in some samples, and then TAPP of the start tap is already high while the ring is held. Edge 0 is missed, and PWM opens one ring period late.

A block run of sample 8 (the dnl bench's ss run of ring_core with trim_dac and rail_reg at TRIM 29, seed 8, extracted ring of commit 8b56f2b, with the converter's inner nodes saved) shows it. 0.1 ns before HOLD0 falls:

| Sample | Held stage 0, p0 − n0 | Stage 1, p1 − n1 | Tap 0 amplifier output (TAPP side) | TAPP0 | TAPN0 | First TAPP0 rise after the held stage's crossing |
|---|---|---|---|---|---|---|
| 1 | −31.4 mV | −84.3 mV | 0.710 V | 0.00 V | 1.62 V | 0.83 ns |
| 8 | −29.9 mV | −167.0 mV | 0.749 V | 0.88 V | 1.62 V | 3.43 ns |

Both samples hold stage 0 equally far apart, but in sample 8 the converter's amplifier sits at the threshold of its inverters and TAPP0 is half high. A DC sweep of 30 tap_conv instances with mismatch (schematic, ss, 1.62 V, −40 C, one seed, inputs at a common mode of 0.60 V) puts the input at which TAPP crosses VDD/2 at −6.3 mV on average with a spread of 17.8 mV (one sigma, −53 to +22 mV), so about one sample in six reads −30 mV the wrong way round. Widening the hold switch does not help, because the input device of the held stage stays in triode: 10 um gives stage 0 only −71 mV and 20 um −86 mV (schematic ring at ss, TRIM 29).

## Fix

Tap k now reads stage 2k + 1, the stage after start stage 2k, in the netlist and the drawing alike. Stage 2k + 1 follows stage 2k without an inversion, so the first edge at tap k still rises on TAPP when k ≥ s and falls when k < s. Every edge moves one stage delay later, every LSB interval is still one odd and one even stage, and the widths do not change. The hold lines and the logic are unchanged. In the model, the start tap's first edge is taken first_conv after the release, and first_conv now includes the first launch.

The start tap's stage is starved in hold, because its inputs sit at the held stage's low common mode, so it amplifies the held stage only three to four times and sits near 0.97 V common mode. At ss the dnl bench's 30 block runs (extracted, TRIM 26 to 31) hold it 60.5 to 219.0 mV apart (mean 113.0 mV, 35.9 mV one sigma), and the same DC sweep at a common mode of 0.97 V puts the TAPP threshold at +22.8 mV with 26.7 mV one sigma (−36.7 to +67.0 mV). That leaves about three sigma between the two, not the hundreds of mV of the other held stages. In every one of the 30 samples TAPP0 is low and TAPN0 high in hold, no code is lost, the largest DNL is 0.443 LSB (sample 6) and no code fails to rise (`signoff sim signoff/dalpwm.toml dnl --corner ss --samples 30` on commit b06e40f, model on the extracted ring's block runs). The same bench gives 0.223 LSB at tt and 0.200 LSB at ff, with no code lost or falling, and 0.437, 0.219 and 0.198 LSB on the drawing without the converter shields described below (commit a2e2ce7). The mismatch draws are not comparable sample by sample with the earlier runs, because the extraction lists its devices in another order.

On the drawing the move put the converters' mirror nodes side by side at the converter edges of stages 7 and 1, 1 and 5, and 5 and 3, with 0.6 fF between each pair, and neighbouring stages now switch two stage delays apart there. The converter bench at tt (`signoff sim signoff/dalpwm.toml converter --corner tt`, extracted) gave a tap-to-tap spread of 16.2 ps and a DCD of 16.3 ps, against 8.6 ps and 8.7 ps with the converters on the even stages on the same machine. A VDD shield at every converter edge takes that coupling to 0.075 fF and gives 11.1 ps and 14.9 ps. What remains is mostly TAPP of taps 0 and 3, 636 and 630 ps against 625 and 627 ps for taps 1 and 2. Their ring nodes p1 and p7 still couple 0.31 fF through the stages' wiring below the converters, where no shield fits, but whether that coupling is the cause was not separated. The schematic gives 0.17 ps and 0.15 ps. At ss and ff the shielded drawing gives 7.9 and 3.6 ps of spread and 27.0 and 6.2 ps of DCD, against 13.1, 8.7, 20.4 and 8.1 ps with the converters on the even stages. At ss TAPP lags TAPN by about 20 ps on every tap in both drawings, and the DCD there stays inside the 30 ps budget.

Found in the dnl bench of the .ci/run of commit b94950f, model on the extracted ring's block runs.
