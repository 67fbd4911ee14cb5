.subckt dalpwm_core IREF VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HOLD0 HOLD1 HOLD2
+ TAPP0 TAPN0 TAPP1 TAPN1 TAPP2 TAPN2 TAPP3 TAPN3 VRAIL VDD VSS

xring HOLD0 HOLD1 HOLD2 TAPP0 TAPN0 TAPP1 TAPN1 TAPP2 TAPN2 TAPP3 TAPN3 VBN VBC VRAIL VDD VSS ring_core
xdac IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBC VBA VDD VSS trim_dac

* sense line joins the rail at the ring
xreg VREF VRAIL VRAIL VBA VDD VSS rail_reg

* estimated wire loads of the bias lines and the rail
cwvbn VBN VSS 40f
cwvbc VBC VSS 40f
cwvba VBA VSS 10f
cwrail VRAIL VSS 60f
cwhold0 HOLD0 VSS 8f
cwhold1 HOLD1 VSS 8f
cwhold2 HOLD2 VSS 8f

.ends dalpwm_core
