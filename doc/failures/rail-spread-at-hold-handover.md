# Rail spread counted the hold handover as a release

The function bench took VRAIL at every falling edge of a HOLD line as its spread at release (history_rail). At the end of every pulse the hold passes from one start stage to the next, so one line falls as another rises and the ring stays held. Half of the instants it used (18 of 36 at ss) were such handovers, taken while VRAIL still carried the running level and its ringing. The row read 2.4, 21.5 and 4.1 mV at tt, ss and ff in the .ci/run of commit 4511c47, where the releases alone spread by about 9.7 mV at ss.

A release is now a falling HOLD edge after which every HOLD line is still low 0.5 ns later, which no handover meets and every release does, because its pulse and the stop path take longer (measure.releases, with a test of a handover and of a release that follows it). The same function runs give 0.98, 9.79 and 1.31 mV in the .ci/run of commit efa96ce. The row stays listed at ss and ff with the rail's memory. Found in a reading of the function bench's rail figures at ss on commit b26b46a, extracted ring.
