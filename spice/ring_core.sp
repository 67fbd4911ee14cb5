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

* tap converters
xt0 p0 n0 TAPP0 TAPN0 VBC VDD VSS tap_conv
xt1 p2 n2 TAPP1 TAPN1 VBC VDD VSS tap_conv
xt2 p4 n4 TAPP2 TAPN2 VBC VDD VSS tap_conv
xt3 p6 n6 TAPP3 TAPN3 VBC VDD VSS tap_conv

* dummy converters
xd1 p1 n1 dp1 dn1 VBC VDD VSS tap_conv
xd3 p3 n3 dp3 dn3 VBC VDD VSS tap_conv
xd5 p5 n5 dp5 dn5 VBC VDD VSS tap_conv
xd7 p7 n7 dp7 dn7 VBC VDD VSS tap_conv

.ends ring_core
