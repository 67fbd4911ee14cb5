# Held stage sat balanced

In the first ring stage (diode loads 3 um wide, hold switch 1 um) the held stage settled with both outputs near 0.67 V, and two taps then started with the wrong first-edge polarity. The held stage's input is high, so its own input device stays on against the hold switch, and the cross-coupled device pulls the other output up to VRAIL. The input device then kept about half of the tail current.

The diode loads were widened to 8 um, which cuts the swing from 1.05 V to 0.76 V, and the hold switch to 6 um. The switch now takes most of the tail current. Found with the ring block bench at tt and ss, schematic.
