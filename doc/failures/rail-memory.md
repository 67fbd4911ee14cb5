# Rail remembered the previous period

With the first regulator (pass device 200/0.5, 10 uA first stage, 1.8 pF Miller capacitor, 20 pF of decoupling) VRAIL at a release depended on how long the ring had run and been held before it. In the rail_history bench the spread of VRAIL over the releases was 6.3 mV at tt, 8.5 mV at ss and 7.0 mV at ff, against a budget of 1 mV. The worst release came 5 ns after a hold that ended a 95 ns run.

The ring moves a charge of 0.15 to 0.27 pC at every hold and returns it at the next release, as its tail and output nodes move between their held and running levels, and the current that it draws running differs from the held current by about 10 uA (148 uA at ss and TRIM 31). The regulator's output impedance peaked at 231 Ohm near 10 MHz (1/gm of the pass device at 0.75 mA is 190 Ohm), and with 20 pF the time constant was about 4 ns, close to the shortest hold, so the hold's step was at its largest just as the next release came. The loop, crossing over at 2 to 3.6 MHz, then took 50 ns or more to remove it.

The pass device was widened to 400/0.5 for gm, the first stage runs at 40 uA with a 16/1 pair and a 24/1 lvt mirror, the Miller capacitor is about 3.5 pF with a zero resistor of l=3, and the decoupling is 80 pF (two stacked MIM layers on two 100 x 100 um footprints). The loop now crosses over at 7 to 8.5 MHz with at least 67 degrees of margin, the impedance peak is about 140 Ohm, and the spread fell to 2.7 mV at tt, 4.4 mV at ss and 3.0 mV at ff. That is still over 1 mV. A flat 20 Ohm source with 20 pF gives only 0.6 mV at tt with this ring, and no PMOS pass device at 0.7 mA reaches that, so the rest must come from a ring whose held and running states take the same charge and current. Found with the rail_history bench at tt, ss and ff, schematic.
