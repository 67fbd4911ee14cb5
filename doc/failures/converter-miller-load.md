# Converter input slowed the ring

With 2 um input devices in tap_conv, the gate-drain capacitance of the device on the amplifier's output side is multiplied by the amplifier's gain and loads the ring node. Each stage lost about 15 ps at tt.

The converter inputs were cut to 1 um. Found with the ring block bench at tt, schematic.
