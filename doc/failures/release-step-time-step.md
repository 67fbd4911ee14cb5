# Release step read 0.7% long

The first release bench (dalpwm_core released at start 0 without the logic) gave a step of 302.5 ps at TRIM 7 at tt, where the whole circuit gave 300.4 ps and the same release with a 20 ps bound on the time step 300.3 ps. With the ring running and no logic events, ngspice's default reltol of 1e-3 let the time step grow long enough to shift the late edges, and a bound of 50 ps, 100 ps or 1 ns on the step did not help (302.5 to 302.6 ps). The whole circuit does not show it because the logic's events keep its steps short.

The release bench runs at reltol 3e-4, which gives 300.5 ps (reltol 1e-4 gives 300.0 ps), and it keeps a 1 ns bound so that the held ring stays cheap. The cost is about 1.4 times the CPU of a run at the default. With it, the release step and the whole-circuit step at the same code agree within 0.11 ps at tt, ff and ff at 1.62 V and 125 C, and within 0.65 ps at ss (Verification, "Release benches"). Found by comparing the release bench with the whole circuit at tt on the extraction.
