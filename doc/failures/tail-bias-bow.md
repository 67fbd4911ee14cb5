# Tail bias bowed the widths

With trim_dac re-centred on the drawn ring as 100/18.9 × (26 + TRIM) units of 1.03 uA, the tail diode on VBN carried only 27 to 59 uA, half of what it had carried before. In the .ci/run of commit b94950f the linearity bench then gave 0.517 LSB at tt (limit 0.5), 0.574 LSB at ss and 0.568 LSB at ff, where the ring before the re-centring had given 0.377 LSB at tt. Code 64 lay about 0.5 LSB above the line through codes 4 and 200 at every corner, so the ring ran slower in the first tens of ns after a release than later. Doubling the rail decoupling to 160 pF left it at 0.512 LSB, so VRAIL was not the cause. The eight tails, 100/0.5 each, swing their drains at every crossing, and their gate-drain capacitance pulls VBN at each release. The diode restores VBN with a time constant of the tails' gate capacitance over its own gm, which doubled when its current halved.

Every branch of the DAC and the diode are now twice as wide (a unit is two 1.03 uA fingers and the diode 37.8/0.5), which keeps the tail currents and doubles the diode's current and gm for about 0.07 mW. The linearity bench at tt then gives 0.337 LSB on the same drawing. Found with `signoff sim signoff/dalpwm.toml linearity --corner tt`, extracted ring_core, on a copy of commit 65d8bc1 with the changed DAC, and with the 160 pF rail on the tree of that commit.
