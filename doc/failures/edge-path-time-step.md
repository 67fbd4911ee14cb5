# Edge-path block run at a longer time step

Most of the edge path's block run is spent between edges, so a larger bound on the time step (`.tran 20p 78n 0 100p`) was tried. It cut the run from 21 s to 10 s of CPU at tt, but moved every end path by 50 to 58 ps and the stop path by 37 ps against the 20 ps bound, because ngspice lets the step grow across the kit cells' output edges at the default trtol. A bound of 500 ps moved the delays by up to 131 ps.

A bound of 10 ps in place of 20 ps shortens the start and end paths alike by 3 to 6 ps and the stop path by 8 ps, at 1.5 times the CPU, so a pulse width moves by 2 ps at most. The run stays at the 20 ps bound, as the ring's block runs do, and is made cheaper by setting its eight cases 7.5 ns apart in place of 9 ns (Verification, "CPU time"). Runs by hand on the edge-path deck of the power bench at tt, commit ec6f74b.
