# Fast supply steps reach the rail

A VDD step of 100 mV in 2 ns, with the ring running, moves VRAIL by 67.4 mV at tt, 73.6 mV at ss and 65.9 mV at ff (rail_supply_step bench, worst of TRIM 0 and 31 and of the step away and back), against 10 mV, and by 63.6, 67.2 and 60.5 mV once the amplifier ran at twice its current (commit b26b46a). The Miller capacitor ties the pass device's gate to VRAIL at high frequency, so the pass device passes the step as a diode from VDD until the loop answers. The supply gain of the regulator peaks at −2.8 dB to −0.9 dB near 10 MHz (rail_impedance bench).

A capacitor from VDD to the gate divides the step against the Miller capacitor. With 3.5 pF and 10.6 pF the step at tt fell only to 66.3 mV and 63.9 mV, while the phase margin at TRIM 0 fell from 76.4 to 57.2 and 46.2 degrees. The gate would have to follow VDD within about 1% of the step, which needs a capacitor about a hundred times the Miller capacitor.

The means that the architecture gives, the gate referred to VDD through a PMOS mirror whose current the amplifier sets, was not built, because the arithmetic shows it trading the supply step for the rail's memory. The Miller coupling is also what gives the rail its conductance between the loop's crossover and the decoupling (about 12 to 15 mS, rail_impedance). With the gate following VDD the pass device is a current source there, and the held-running step (291 uA at ss and TRIM 31) is carried by the 80 pF alone until the loop answers, about 3.6 mV a ns. The output impedance near 10 MHz would rise from about 60 Ω toward 1/(2π · 7 MHz · 80 pF), about 280 Ω, so the history rows and function_corners at ss would move several times further from their limits. Restoring that conductance with a shunt referred to VSS needs a standing current of at least the pass device's change for a step down, gds · 100 mV (180 uA at tt, 100 uA at ff), and at ss the 291 uA release step, against the 0.2 mA that analog power leaves at tt (design failure note "A rail clamp can't take the held-running step at ss").

This stays open. Figures from `signoff sim signoff/dalpwm.toml rail_supply_step --corner tt`, `--corner ss` and `--corner ff` on commits 4f73e1a and b26b46a, and the capacitor trials from the same deck at tt on a copy of rail_reg with the capacitor added, on that tree. All on extracted ring_core with trim_dac and rail_reg from their schematics.
