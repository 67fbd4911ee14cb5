# Short codes lost in some mismatch samples at ss

With the drawn ring trimmed at ss (TRIM 29 from the model's trim task), the dnl bench at ss stopped in 7 of its 30 mismatch samples (samples 8, 10, 17, 22, 25, 28 and 30 of the .ci/run of commit b94950f). In sample 8 the model gives no pulse a period for codes 1, 2, 3, 5, 6 and 7, while codes 4 and 8 keep theirs: every code that ends on an edge of a tap other than the start's own within the first ring period is lost. The block run of that sample puts the first converter edge of the released stage 3.42 ns after the release, against 0.83 ns in sample 1, and its tap 0 converter rises 885 ps and falls 1182 ps after the stage crossings, a skew of 297 ps where sample 1 has 60 ps. The likely cause is the converter's offset: its input pair (1/0.15) has an offset of some tens of mV at 3 sigma, and at ss and −40 C the held stage leaves only a small difference between its outputs, so in such a sample the converter may read the held stage wrongly and give its first edge late. No transistor run of the whole circuit has been made with that sample to confirm it.

The bench stopped on an arithmetic error in these samples. In the .ci/run of commit 4511c47, with the tail bias diode at twice the current, 6 samples still lose codes (8, 17, 22, 25, 28 and 30), and in sample 17 the model's trim task stops because the first converter edge, interpolated between the two bracketing codes, falls below zero at TRIM 0. It now gives the row no value (nan) for a sample that loses any code, prints the lost codes, and keeps the DNL below the first lost code for the record, as it does for codes that outlast CLKIN. The design fault is open: the converter's offset must stay well below the held stage's output difference at every corner, by a larger converter input pair, a held stage with a wider difference, or both. Found in the dnl bench of the .ci/run of commit b94950f, model on the extracted ring's block runs.
