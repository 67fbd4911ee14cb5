# Drawn ring nodes carried 38 fF of wiring

The first drawing of ring_core put 38 to 40 fF of wiring on every ring node, against the 3 fF that the schematic had assumed. Half of it was coupling between the two outputs of the same stage (19 fF), which the differential swing counts twice. Two long parallel wires caused most of it: the converter's input gates were at the bottom of the converter, so both inputs ran beside each other over its full height, and the stage's OUTP and OUTN spines were neighbours over the full stage height.

The converter was restacked with its input pair at the top, next to the ring, and the stage's spines were reordered so that OUTP and OUTN lie 6.3 um apart with supply and bias spines between them. Inside each strip the source track now runs between the two drain tracks. The coupling between the outputs fell to 4.1 fF and the total to 25 to 28 fF a node. Found in the C-only extraction of ring_core (`signoff extract signoff/ring.toml ring_core`), before any bench ran on it.
