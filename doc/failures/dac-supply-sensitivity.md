# Tail current followed VDD

The step moved 3.2 to 3.3% between 1.62 V and 1.98 V at −40 C, over the 3% limit, because the tail current moved 5.3%. The NMOS copy of IREF that feeds the PMOS reference diode had L = 1 um, and its drain sits a PMOS Vsg below VDD, so the whole supply change fell across it.

The IREF diode and its copy were lengthened to L = 4 um (8/4 and 8.17/4, keeping the unit at 1.03 uA), which halves the tail's change to 2.4%. A cascode on the copy would remove most of the rest (1.3% with an ideal cascode bias), and longer PMOS branches gave almost nothing. Found with the supply bench at tt and −40 C and a DAC bench of tail current against VDD, schematic.
