# Rail 7 mV low at ff and 1.62 V

The first regulator amplifier (input pair 4/1, mirror 2/1) had only about 45 dB of loop gain with the pass device in triode at 1.62 V and 125 C, and VRAIL settled 7 mV low.

The pair and mirror were lengthened to L = 2 um (8/2 and 4/2), which adds about 5 dB, and the worst error fell to 4 mV. Found with the bias bench at ff and 1.62 V, schematic.
