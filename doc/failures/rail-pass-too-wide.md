# Wide pass device lost the loop gain at ff

A pass device of 800/0.35 raised its gm from 5.2 mS to 9 mS at TRIM 0 and tt, but at ff, 1.98 V and 125 C it carries the held ring's 0.78 mA so deep in subthreshold that its gate sits within about 0.3 V of VDD. The amplifier's output device then left saturation, the loop gain at DC fell to 22 dB and VRAIL settled at 1.508 V. A 1600/0.35 device gained only 15% more gm at tt.

The pass device became 400/0.5, which keeps at least 49 dB of loop gain at ff and 125 C and VRAIL within 6 mV of 1.45 V at every corner down to 1.62 V. Found with the rail_loop bench at ff, schematic.
