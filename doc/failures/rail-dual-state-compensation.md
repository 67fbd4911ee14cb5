# Two Miller capacitors switched by the hold state

To take the held-running step without standing current, the Miller capacitor was split into two, one switched to the pass device's gate while the ring runs and the other while it is held, each through a transmission gate driven by the OR of the three HOLD lines. Each capacitor would then keep the gate voltage of its own state, and the pass device would change its current by the ring's step at every hold and release without waiting for the loop.

In the rail_history bench at ss the spread at the releases went from 7.3 mV to between 5.3 and 5.9 mV at TRIM 31, and TRIM 0 went from 2.6 mV to between 2.6 and 6.3 mV, depending on the switch size. With 2/0.15 switches the loop oscillated at TRIM 0 (VRAIL from 1.37 V to 1.51 V at the releases), because the switch resistance adds to the nulling resistor. With a 2000/0.5 pass device for more loop gain it oscillated at both codes. Three things kept the step:

- Each switch put about 12 mV on its capacitor at every transition (20/0.15 switches), so each state began away from its own voltage.
- The rail's held and running levels differ by 3.6 mV at ss, because the loop gain at dc is 44 dB there with the pass device in triode, so even a perfect pair of states leaves that step to the loop.
- The running capacitor starts from the held state's voltage after the operating point, so the first release dips by 66 mV before the capacitor has learned its state.

This stays open. Found with the rail_history deck at ss on a copy of dalpwm_core and rail_reg with the two capacitors, on the tree of commit 8b56f2b, extracted ring_core, with trim_dac and the changed rail_reg from their schematics.
