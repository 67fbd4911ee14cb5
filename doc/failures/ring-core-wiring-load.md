# Drawn ring nodes carried 38 fF of wiring

The first drawing of ring_core put 38 to 40 fF of wiring on every ring node, against the 3 fF that the schematic had assumed. Half of it was coupling between the two outputs of the same stage (19 fF), which the differential swing counts twice. Two long parallel wires caused most of it: the converter's input gates were at the bottom of the converter, so both inputs ran beside each other over its full height, and the stage's OUTP and OUTN spines were neighbours over the full stage height.

The converter was restacked with its input pair at the top, next to the ring, and the stage's spines were reordered so that OUTP and OUTN lie 6.3 um apart with supply and bias spines between them. Inside each strip the source track now runs between the two drain tracks. The coupling between the outputs fell to 4.1 fF and the total to 25 to 28 fF a node. Found in the C-only extraction of ring_core (`signoff extract signoff/ring.toml ring_core`), before any bench ran on it.

## Second drawing: 25 to 28 fF a node

The restacked drawing still put 25 to 28 fF of wiring on every ring node, with 4.1 fF between the two outputs of a stage. A ring node ran the full 36.85 um height of the stage (the tail at the bottom included) and crossed the bias channel below it to reach the converter's input gates. Every link then climbed to its own track above the row, with a 4.8 um riser at each end, and the output spines lay 0.65 um from the ground and hold spines over their whole length.

The converter is now placed upside down above its stage, so that its input gates face the loads and the output spines end at the top edge of the stage. The links run on metal4 in a band over the input pair, where the output spines already pass, between two grounded shield tracks. The p wire of a stage lies two tracks from its n wire. Each input spine sits 1.3 um inside its output spine, so that consecutive links on one track follow each other with a gap and every link is drawn 22.5 um long. The output spines are the two outer spines of the stage, 1.3 um from any other. Every size is read from the netlists when the layout is drawn.

| Extracted wiring | Before | After |
|---|---|---|
| p0 to p7 | 25.2 to 26.1 fF | 20.6 to 21.1 fF |
| n0 to n7 | 26.5 to 28.0 fF | 20.9 to 21.9 fF |
| OUTP to OUTN of one stage | 4.1 fF | 3.0 to 3.3 fF |
| TAPP, TAPN | 6.0 to 6.1 fF | 6.0 to 6.1 fF |

This does not meet the 10 fF a node that the delay budget allows, so the failure stays open. An extraction of the stage cell alone puts about 12 fF of every node inside the stage: 4.5 fF to the n-well under the pfet strips, 3.8 fF to ground and 2.6 fF to the tail node. It comes from the metal1 and metal2 rows and tracks of the pair, hold, cross-coupled and load strips, which are stacked over 28 um, and from the metal3 spine that joins them. The converter adds about 3.6 fF, half of it between its two inputs, and the link with the next stage's input spine about 5 fF. A shorter stage is needed, with the pair and the hold switch side by side in one nfet row and the loads on either side of the cross-coupled pair in one pfet row. Wider track pitches and link pitches were extracted too and moved every node by less than 0.4 fF.

Found in the C-only extraction of ring_core (`signoff extract signoff/ring.toml ring_core`).

## Third drawing: 18 to 20 fF a node

The second drawing carried 20.6 to 21.9 fF a node because each output ran as metal1 and metal2 rows and tracks through five stacked strips 28 um tall, joined by a metal3 spine. The generator's metal1 also covered every source and drain contact over the full finger width, so drain and source columns faced each other along each finger.

The stage is now three bands. The tail sits at the bottom in rows of nearly equal finger counts (parallel fingers merge in LVS, so the rows need not divide nf). Above it is one nfet row: the pair, interdigitated abba with dummies at both ends, with the hold switch on its left and the dummy on its right. A pfet row holds the cross-coupled pair between the two loads. Both rows are symmetric about the cell axis. The nfet gates face the tail and the pfet gates face the converter. Each row brings its drains out to its own two output tracks in the band between the rows, and the output spines stay outside the rows. The rows cannot share output tracks, because stubs from both rows that cross a shared track come closer than the metal1 spacing. The generator's metal1 now covers only the contact ends on the track side. Each output track and gate bar is drawn over the mirror image of its partner's extent too, so p and n carry the same wire. In the converter the two input spines are one free slot apart, and neither runs near the mirror image of the other across the axis.

| Extracted wiring | Before | After |
|---|---|---|
| p0 to p7 | 22.7 to 23.5 fF | 18.1 to 18.6 fF |
| n0 to n7 | 23.1 to 24.3 fF | 18.1 to 19.8 fF |
| OUTP to OUTN of one stage | 3.3 to 3.8 fF | 2.4 to 3.1 fF |

The "before" column is the second drawing with the netlist's current tail (100/0.5, 25 fingers). This still misses 10 fF, so the failure stays open. Extractions of the cells alone put 7.5 fF (OUTP) and 8.4 fF (OUTN) inside the stage. Most of it is in the devices' own contact columns: 3.0 to 3.7 fF to VRAIL in the load and cross-coupled fingers, and 1.4 to 1.7 fF to the tail node in the pair and hold fingers. The next stage's input adds 1.9 to 2.2 fF, and the converter adds 3.0 fF, of which 1.2 fF lies between its two inputs. The 14.7 um pitch gives links 25.6 um long, which with their coupling to the stages they pass over carry about 6 fF. The next steps are a narrower cell, so the links get shorter, and fewer, wider source and drain columns in the loads.

Found in the C-only extraction of ring_core (`signoff extract signoff/ring.toml ring_core`) and in extractions of ring_stage and tap_conv alone.

## Fourth drawing: 8 to 11.6 fF a node

With the converters of the odd stages removed, the third drawing still needed 291 uA in the tail-current search at tt, more than the schematic needs with 20 fF on every ring node. Its ring nodes carried 15 to 20 fF of extracted wiring, and every output sat on the outer diffusions of its two-finger devices, 5.69 um² of drain on a p node and 6.67 um² on an n node against the 3.57 um² of the schematic. The tail node carried 20 fF of wiring of its own, and that is not harmless: on the first cut of this drawing the search needed 188 uA with only the tail nodes' extracted capacitors kept, against 172 uA with none.

The stage is now 7.4 um wide and drawn as two mirrored halves, the p output on the left and the n output on the right. Every output sits on the shared drain of its two-finger devices. The nfet row holds the hold switch and xinn on the left and xinp and the hold dummy on the right, so the input pair is two mirrored devices side by side with dummies at both ends rather than interdigitated. The pfet row holds the loads either side of the cross-coupled pair. Sources meet an m1 bar over their contact ends on the gate side of each row, and the drains reach one m1 bar for each output in a 1 um band between the rows, so no source wire runs beside an output. The diode loads join gate and drain in li over a short poly bar beyond the diffusion. Only the cross-coupled gates take m1 rows, just above the shorter cross-coupled devices, and the rail reaches the loads through spines at the cell edges.

The tail is one 25-finger strip turned on its side below the pair, with one m1 bar over its drain contacts as the whole tail wire. Its contacts cover the middle half of each finger, which costs a current source a few millivolts and halves the coupling of its contact columns to the sources and gates beside them. The tail node steps over to the axis and rises to the middle source of the input pair.

A converter is two stage pitches wide and sits over its own stage and the odd stage beside it, because every pair of positions in the folded order holds one even stage. The links are therefore 13.8 um long. The converter's input pair sits between its two input spines, and its two input bars are 1.3 um apart and of equal length. The output spines lie 0.85 um left and 1.85 um right of the axis, each input spine 1 um outside the output of the same letter, which keeps the input bars 2.4 um long. Each output spine runs down from the output band, and each input spine up from the lowest link track, only as far as the node's own track, so every ring node carries the same spine whatever its track. The four link tracks are 1.55 um apart between the input bars and the output band. The schematic's ad, as, pd and ps of the input pair, the hold switch, its dummy and the sources of the cross-coupled pair now carry the drawn areas, 3.80 um² of drain on every ring node.

| Extracted ring_core, and the tail-current search at tt | Before | After |
|---|---|---|
| p and n of the even stages | 18.6 to 19.8 fF | 11.1 to 11.6 fF |
| p and n of the odd stages | 15.1 to 16.9 fF | 7.8 to 8.5 fF |
| OUTP to OUTN of one stage | 1.2 to 2.4 fF | 0.8 to 2.0 fF |
| Drain area on a ring node | 5.69 um² (p), 6.67 um² (n) | 3.80 um² |
| Wiring on the tail node of a stage | 19.9 fF | 11.0 fF |
| Tail current for a 150 ps stage | 291 uA | 225 uA |
| Equivalent wiring a node | more than 20 fF | 14 fF |

The "before" column is the third drawing without the converters of the odd stages. This still misses the 10 fF that the budget allows, so the failure stays open. Extractions of the cells alone put 3.9 fF of every output inside the stage, 1.9 fF of it to the rail in the pfet row and 0.9 fF to the tail node in the contact columns of the pair and the hold switch. The next stage's input adds 1.3 fF, and the link with its spines about 3 fF. On the even stages the converter adds 3 fF, 1.1 fF of it between its two inputs, which the differential swing counts twice. The next steps are a converter whose two input devices of each input sit together near its stage, and a shorter pfet row.

With the converters moved to the odd stages (design failure note "Short codes lost in some mismatch samples at ss") the sixth drawing needs 215.2 uA for a 150 ps stage and behaves as 10.50 fF, against 213.9 uA and 10.25 fF for the same drawing with the converters on the even stages, both from the ring_wiring bench on this machine. The node capacitance is unchanged in sum (127.2 fF over the sixteen ring nodes against 127.1 fF) and the odd stages now carry the 1.5 fF of the converter. What moved is the coupling between ring nodes of different stages. The inputs of neighbouring converters sit side by side at two places of the fold (stages 7 and 1, stages 5 and 3), where on the even stages they did so at one (stages 6 and 2), and p1 to p7 and p3 to p5 carry 0.31 fF each where p2 to p6 did before.

The extracted capacitors come from `make layout` and `signoff extract signoff/ring.toml ring_core`, and the currents from `signoff sim signoff/dalpwm.toml ring_itail --corner tt --out build/layout/itail_N` on the extraction. The two runs on the tail nodes are the same search run by ngspice in a copy of its run folder, with capacitors removed from the extracted netlist. The equivalent wiring is read against the schematic with a grounded capacitor on every ring node, which needs 207 uA at 10 fF and 230 uA at 15 fF.

## Fifth drawing: 7.0 to 8.8 fF a node

The fourth drawing needed 225 uA in the tail-current search at tt, with the converter tails then at 35 uA a side. Its converter joined each ring node to one gate in each half through an m4 bar, and because the b half is the a half mirrored, the gates on INP and INN alternate across the converter (INP, INN, INP, INN). The two input wires therefore crossed and ran beside each other, and the converter alone put 2.7 fF on each input, 1.13 fF of it between the two. On the even stages the complement coupling was 1.9 to 2.0 fF against 0.8 to 1.1 fF on the odd ones. Removing the complement coupling from the extracted netlist lowered the search by 16.5 uA, about 11 uA a femtofarad, more than twice what a grounded capacitor costs (removing the rail capacitors saved 9.3 uA, 4.4 uA a femtofarad). Removing the tail nodes' capacitors to ground and bias saved 9.5 uA.

The converter's input pair now stands apart from the mirrored halves. Its four devices are single fingers at the converter's stage end, and the two that take one ring node sit side by side under that node's pin, xpa1 and xpb2 under the p output of the stage and xpa2 and xpb1 under the n output. The pin is the stage's output spine continued into the converter, and it lands on a 1.5 um m1 bar that joins the two gates. The drains and sources run on six m2 tracks below the devices to the spines of the two halves, and each amplifier's tracks are drawn as long as the other's. With the input spines gone, the converter's spines pack from the axis, and the stage rows set the pitch at 7.0 um, which shortens every link from 13.8 to 13.0 um. The tap row at the input end of the converter reaches ground through the core's strap, together with the converter's inner tap row, because a ground spine up to it would cross the input pins.

The ground shields beside the outer link tracks are gone. They loaded only the p wires of stages 0 to 3 and the n wires of stages 4 to 7, with up to 0.9 fF more to ground than the other output of the same stage, and without them the search needs 1.2 uA less.

The drain contacts of the input pair and the cross-coupled pair stop at the middle of the finger, on the side of the output band. Their li columns had coupled across the short gates to the source diffusion, which put 0.9 to 1.2 fF of every output on its tail node, now 0.7 to 1.0 fF. The hold switch and its dummy keep full columns, because the hold switch carries the whole tail current in triode while the ring is held. The tail strip's source contacts cover the middle 30 percent of each finger and its drain contacts only the 1.2 um at the end away from the gate bar, in place of the middle half of both, so the drain bar now lies 3.8 um from the gate bar.

Every diffusion is drawn as before, and the input devices of the converter, each now on a diffusion of its own, carry exactly the netlist's 0.29 um² and 2.58 um. No netlist field changed.

| Extracted ring_core, and the tail-current search at tt | Before | After |
|---|---|---|
| p and n of the even stages | 11.1 to 11.6 fF | 8.5 to 8.8 fF |
| p and n of the odd stages | 7.8 to 8.5 fF | 7.0 to 7.7 fF |
| OUTP to OUTN of one stage | 0.8 to 2.0 fF | 0.75 to 1.0 fF |
| Converter input wiring, cell alone | 2.7 fF, 1.13 fF between the inputs | 0.9 fF, 0.11 fF between the inputs |
| Wiring on the tail node of a stage | 11.0 fF | 8.3 fF |
| Stage pitch, link length | 7.4 um, 13.8 um | 7.0 um, 13.0 um |
| Tail current for a 150 ps stage | 227.5 uA | 213.6 uA |
| Equivalent wiring a node | 13.8 fF | 11.0 fF |

Both columns are extractions with the converter tails at 25 uA a side. The equivalent wiring before is the fourth drawing's current read against the same schematic searches that the row made for the fifth (208.4 uA at 10 fF and 258.8 uA at 20 fF).

The shortened contacts add diffusion resistance that a C-only extraction does not show. With resistors for it put by hand in series with the drains of the extracted netlist (379 ohm a tail finger, 117 ohm a pair finger and 68 ohm a cross-coupled device, each giving the power that the uncontacted column dissipates), the search needed 0.2 uA less than without them, so the resistance costs nothing at tt.

This still misses the 10 fF that the budget allows, so the failure stays open. Of the 7.6 fF on an odd p node, 1.85 fF goes to the rail, most of it from the contact columns of the diode loads and their stubs to the output band, whose fringe the extraction puts on the n-well, and about 0.4 fF from the cross-coupled gate bars above the pfet row. The stage's own tail takes 0.7 to 1.0 fF, the complement 0.75 to 1.0 fF (0.5 fF inside the stage and 0.24 fF between the next stage's input gate bars), and the other ring nodes about 2 fF in the links and their spines. The tail node keeps 8.3 fF a stage, 3.2 fF of it to ground in the m1 bars and li columns over the 25 tail fingers and the sources of the pair and the hold switch, and 1.9 fF to its own gate.

These remainders are hard to move by drawing alone. A diode load needs its full contact column, which joins its gate at the far side, and the sources of the loads and the pair need theirs. Every cross-coupled and input device joins the two halves of the stage, so each stage has one crossing in its gate bars or in its drains whichever way it is drawn, and the gate bars are already the shortest that reach both spines. In the folded order every link spans two stage positions, so a narrower converter shortens the links only through the pitch. Three other changes were extracted and dropped: a ground bar between the input gate bars cut the coupling between the inputs from 0.24 to 0.13 fF but added 0.3 to 0.4 fF to ground on each input, moving the converter's second input bar 1 um further away raised the coupling between its inputs from 1.13 to 1.25 fF, and drain contacts cut on the hold switch and its dummy too saved only 0.7 uA more, too little for a weaker hold.

The extracted capacitors come from `make layout` and `signoff extract signoff/ring.toml ring_core`, the currents from `signoff sim signoff/dalpwm.toml ring_itail --corner tt --out build/layout5/itail_N` on the extraction, and the equivalent wiring from the equivalent_wiring row of `signoff run signoff/ring.toml`. The cell figures come from Magic's extraction of ring_stage and tap_conv flattened out of build/gds/ring_core.gds. The runs without the complement coupling, without the rail or tail capacitors and with the drain resistors are the same search run by ngspice in a copy of its run folder, with the extracted netlist edited.

## Sixth drawing: 6.7 to 9.1 fF a node

The cross-coupled pair was widened to 3.2/0.35 after the fifth drawing. A single 3.2 um finger put its two gate rows, which sat just above the shorter cross-coupled device, across the loads' source bars, so the pair was drawn as two fingers a device. That widened the stage pitch from 7.0 to 8.3 um and the links from 13.0 to 15.6 um, and the core needed 219.9 uA in the tail-current search at tt, 12.1 fF of equivalent wiring.

Each cross-coupled device is now one 3.2 um finger, and its gate takes no metal. The two fingers share the rail in the middle, with OUTP on the left and OUTN on the right. The right finger's gate (OUTP) continues in poly into the diode bar of the load on the left. The left finger's gate (OUTN) has its contact between the diffusion and that bar and climbs in li over the bar to the drain column of the load on the right, which is the one crossing of the stage. With no gate row above the pfet row, the output spines end at the band, and only the converter pins of the even stages cross the pfet row. The strips of the pfet row stand at the diffusion spacing and those of the nfet row 0.1 um apart, which sets the pitch at 6.2 um and the links at 11.4 um. The tail strip moves right by up to 0.4 um where the hold spine needs the room.

The dummies' ground row now runs between the two input bars, and the four link tracks are spread over the taller band at 1.75 um. The ground spine moves to the right of the n output, clear of the p output spines that now reach further down. The tail strip's drain contacts cover the last 0.6 um of each finger instead of 1.2 um, which takes 0.5 fF of the tail node's coupling to its own gate.

| Extracted ring_core, and the tail-current search at tt | Before | After |
|---|---|---|
| p and n of the even stages | 9.3 to 9.8 fF | 8.4 to 9.1 fF |
| p and n of the odd stages | 7.7 to 8.5 fF | 6.7 to 7.6 fF |
| OUTP to OUTN of one stage | 0.95 to 1.25 fF | 0.51 to 0.83 fF |
| Rail on an odd p node | 2.2 fF | 1.8 fF |
| Wiring on the tail node of a stage | 8.3 fF | 7.8 fF |
| Stage pitch, link length | 8.3 um, 15.6 um | 6.2 um, 11.4 um |
| Tail current for a 150 ps stage | 219.9 uA | 213.4 uA |
| Equivalent wiring a node | 12.1 fF | 10.5 fF |

Every drawing tried with the 3.2/0.35 pair, each read by the equivalent_wiring row:

| Drawing | Pitch | Extracted ring | Equivalent wiring |
|---|---|---|---|
| Fifth drawing with two fingers a cross-coupled device | 8.3 um | 219.9 uA | 12.07 fF |
| One finger, gate rows moved above the loads' source bars | 7.0 um | 219.0 uA | 11.56 fF |
| Gates joined to the diode bars, output spines ending at the band | 7.0 um | 215.5 uA | 10.92 fF |
| The same with the rail reaching the pair in m1 in place of its m3 spine | 7.0 um | 215.8 uA | 10.96 fF |
| Tail drain contacts over 0.6 um | 7.0 um | 215.0 uA | 10.82 fF |
| Ground row between the input bars, link tracks at 1.75 um | 7.0 um | 213.3 uA | 10.52 fF |
| The same with the link tracks ordered p, n, n, p | 7.0 um | 213.6 uA | 10.57 fF |
| The same with the link tracks at 1.55 um above the ground row | 7.0 um | 213.6 uA | 10.56 fF |
| Strips 0.1 um apart in both rows | 6.4 um | 213.4 uA | 10.53 fF |
| pfet strips at the diffusion spacing | 6.2 um | 213.4 uA | 10.53 fF |

The schematic with one finger a cross-coupled device needs 210.5 uA at 10 fF and 265.0 uA at 20 fF, against 208.8 and 262.6 uA with two. A single finger puts all of its drain on the outer diffusion, 0.93 um² on each output in place of 0.46 um², and the schematic carries those areas, so this costs current without counting as wiring. Three changes were extracted and dropped without a search: the even stages' converter pins on m4 across the pfet row took 0.25 fF off the rail but added 0.1 fF each to ground and between the outputs, the tail's drain bar on m2 left the tail node unchanged, and the input rows 0.2 um further from the pair added capacitance on every node. The shortened tail contacts add diffusion resistance that a C-only extraction does not show, and it was not simulated.

This still misses the 10 fF that the budget allows, so the failure stays open. The pitch made no difference in the search below 7.0 um, so the links are no longer the lever they were. Of the 7.6 fF on an odd p node, 1.8 fF goes to the rail in the loads' contact columns, 1.7 fF to ground, 1.05 fF to the stage's own tail and 0.56 fF to the complement. The tail node keeps 7.8 fF a stage. The even stages carry 1.5 fF more than the odd ones, in the converter and in the pins that cross the pfet row.

The extracted capacitors come from `make layout` and `signoff extract signoff/ring.toml ring_core`, and the currents and the equivalent wiring from `signoff sim signoff/ring.toml ring_wiring --corner tt`, each on the extraction of the drawing in its row.
