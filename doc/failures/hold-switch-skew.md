# Hold switch loaded one output only

With the hold switch on OUTP alone, OUTP carried more capacitance than OUTN and the two half periods of a tap differed by 22 ps at tt.

An identical switch with its gate on VSS was added on OUTN, so both outputs see the same off capacitance. The difference fell to about 4 ps. Found with the ring block bench at tt, schematic.
