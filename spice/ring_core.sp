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

* estimated wire load of the folded ring
cwp0 p0 VSS 3f
cwn0 n0 VSS 3f
cwp1 p1 VSS 3f
cwn1 n1 VSS 3f
cwp2 p2 VSS 3f
cwn2 n2 VSS 3f
cwp3 p3 VSS 3f
cwn3 n3 VSS 3f
cwp4 p4 VSS 3f
cwn4 n4 VSS 3f
cwp5 p5 VSS 3f
cwn5 n5 VSS 3f
cwp6 p6 VSS 3f
cwn6 n6 VSS 3f
cwp7 p7 VSS 3f
cwn7 n7 VSS 3f

* estimated tap wiring
cwtp0 TAPP0 VSS 5f
cwtn0 TAPN0 VSS 5f
cwtp1 TAPP1 VSS 5f
cwtn1 TAPN1 VSS 5f
cwtp2 TAPP2 VSS 5f
cwtn2 TAPN2 VSS 5f
cwtp3 TAPP3 VSS 5f
cwtn3 TAPN3 VSS 5f

.ends ring_core
