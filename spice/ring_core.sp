.subckt ring_core HOLD0 HOLD1 HOLD2 TAPP0 TAPN0 TAPP1 TAPN1 TAPP2 TAPN2 TAPP3 TAPN3 VBN VBC VRAIL VDD VSS

* stages
xs0 n7 p7 p0 n0 HOLD0 VBN VRAIL VSS ring_stage
xs1 p0 n0 p1 n1 VSS VBN VRAIL VSS ring_stage
xs2 p1 n1 p2 n2 HOLD1 VBN VRAIL VSS ring_stage
xs3 p2 n2 p3 n3 VSS VBN VRAIL VSS ring_stage
xs4 p3 n3 p4 n4 HOLD2 VBN VRAIL VSS ring_stage
xs5 p4 n4 p5 n5 VSS VBN VRAIL VSS ring_stage
xs6 p5 n5 p6 n6 VSS VBN VRAIL VSS ring_stage
xs7 p6 n6 p7 n7 VSS VBN VRAIL VSS ring_stage

* tap converters, odd stages only
* Tap k reads stage 2k + 1, not stage 2k, because a held start stage sits only tens of mV from
* its crossing at ss and -40 C, and a converter's offset can read it the wrong way round. The
* stage after it follows without an inversion and is held further apart (about 0.7 V at tt,
* 60 to 220 mV over mismatch at ss and -40 C, where the held input is starved).
* Every LSB interval, and every half-lap share of it, is still one odd and one even stage, so
* odd stages must match each other and even stages each other. Dummy converters on the even
* stages would only add power and wire.
xt0 p1 n1 TAPP0 TAPN0 VBC VDD VSS tap_conv
xt1 p3 n3 TAPP1 TAPN1 VBC VDD VSS tap_conv
xt2 p5 n5 TAPP2 TAPN2 VBC VDD VSS tap_conv
xt3 p7 n7 TAPP3 TAPN3 VBC VDD VSS tap_conv

.ends ring_core
