# Whole circuit held at a 1 ns time step moved the ss widths

The whole circuit's time step was bounded at 100 ps, which only the held ring reaches, so the bound was raised to 1 ns, as in the release benches. At tt the linearity and function widths moved by −3.7 to +2.6 ps, as they do when the bound goes from 100 ps to 99 ps. At ss, 1.62 V and −40 C, where the widths follow VRAIL at release, the 18 linearity widths moved by −10.3 to +11.7 ps (rms 6.7 ps) and error_lsb from 0.617 to 0.584 LSB, against −3.6 to +6.1 ps and −8.5 to +7.9 ps (rms 3.4 and 4.6 ps) for bounds of 99 ps and 101 ps. The held interval sets VRAIL at the next release, and at ss the widths follow it, so a coarser integration of that interval shows in them. Runs of `signoff sim signoff/dalpwm.toml linearity --corner ss` on commits ec6f74b (bounds of 100, 99 and 101 ps) and 33558c6, extracted.

A bound of 300 ps moved the same widths by −7.5 to +7.5 ps (rms 4.1 ps) at the same CPU time (347 s against 359 s for the whole-circuit run), so the whole circuit is held at 300 ps.
