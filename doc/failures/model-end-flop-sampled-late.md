# Model end flop sampled a half lap late

Once the edge path gained matched delay buffers in front of both pulse flops, its end path grew to about 1 ns at tt, and one mismatch sample of the dnl bench at tt gave a DNL of −2.7 LSB at code 8. From start 2 every code-8 pulse ended on the start edge itself, 34 ps wide. The model placed the whole end path ahead of the end flop, so the flop took the match 1 ns after the tap edge, later than the other polarity's edge of the first half lap (about 1.0 ns after a fast launch), which had already raised it. In the silicon the flop's clock pin follows the tap by the muxes and the delay buffer alone, and the rest of the end path lies behind the flop.

The model's end flop now takes the match at the mux input edge, and its answer reaches PWM an end path later. A test with an end path longer than the first half lap holds it. Found in the .ci/run of commit 5cd2739 (dnl, tt sample 8).
