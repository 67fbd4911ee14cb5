# Release step read 1.6% long at the normal trtol

ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, and the release testbench has them (the hold driver and its bridges). Setting `.option xtrtol=7` on top of reltol 3e-4 halved the CPU of a release step, but the step came out at 307.09 ps against 302.13 ps at TRIM 13 at tt (40 s against 81 s of CPU, extracted ring, run by hand from the release deck of commit ec6f74b). A reltol of 1e-4 at trtol 1 gave 301.61 ps at 139 s. The running ring's truncation error therefore sets its phase error over a 60 ns release.

The release benches keep trtol 1 and reltol 3e-4, and use the KLU solver for a quarter less CPU on the same time points (Verification, "CPU time").
