# Loose first release period moved the step at ss

A release run measures the second and fourth of its four periods, so the first, whose only use is to give the second its rail history, was run at the default reltol and reltol 3e-4 applied from 10 ns before the second period (ngspice's `stop when`, then `option reltol` and `resume`). At tt, TRIM 13, that period ran 0.76% long and the step moved by 0.011 ps, for about 9% less CPU. At ss, 1.62 V and −40 C, TRIM 29, the first period also ran 0.76% long, but the hold before the second release was 0.5 ns shorter on a rail that remembers it, and the step moved from 329.284 ps to 329.104 ps (−0.055%), which took step_supply at ss and −40 C from 1.60% to 1.54%. Hand runs of the supply bench's deck at 1.62 V from commit 9bd5abb, extracted.

Every release period runs at reltol 3e-4 again. The saving was not worth a systematic move of the step where the rail's memory is largest.
