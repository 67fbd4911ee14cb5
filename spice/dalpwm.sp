.subckt dalpwm VDD VDDA VSS VREF IREF CLKIN RESETB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 START_FORCE START_SEL0 START_SEL1 PWM VRAIL

xcore IREF VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HOLD0 HOLD1 HOLD2
+ TAPP0 TAPN0 TAPP1 TAPN1 TAPP2 TAPN2 TAPP3 TAPN3 VRAIL VDDA VSS dalpwm_core

* input buffers
xclkin_buffer CLKIN VSS VSS VDD VDD clkin_core sky130_fd_sc_hd__buf_2
xresetb_buffer RESETB VSS VSS VDD VDD resetb_core sky130_fd_sc_hd__buf_2

xedge TAPP0 TAPP1 TAPP2 TAPP3 TAPN0 TAPN1 TAPN2 TAPN3 clkin_core resetb_core
+ ssel0 ssel1 ssel2 esel0 esel1 esel2 match hsel0 hsel1 hsel2 code_nz
+ counter_tapp0 counter_tapp1 counter_tapp2 counter_tapp3 counter_tapn0 counter_tapn1 counter_tapn2 counter_tapn3
+ PWM HOLD0 HOLD1 HOLD2 armed VDD VSS edge_path

* the control's own copies of CLKIN, RESETB and armed
xclkin_control_buffer clkin_core VSS VSS VDD VDD clkin_control sky130_fd_sc_hd__buf_2
xresetb_control_buffer resetb_core VSS VSS VDD VDD resetb_control sky130_fd_sc_hd__buf_2
xarmed_buffer armed VSS VSS VDD VDD armed_control sky130_fd_sc_hd__buf_2


* control logic through d_cosim, whose model line the testbench gives
* vectors are handed out from the most significant bit down
abridge_in [counter_tapn3 counter_tapn2 counter_tapn1 counter_tapn0 counter_tapp3 counter_tapp2 counter_tapp1 counter_tapp0
+ armed_control START_SEL1 START_SEL0 START_FORCE
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 resetb_control clkin_control]
+ [d_tapn3 d_tapn2 d_tapn1 d_tapn0 d_tapp3 d_tapp2 d_tapp1 d_tapp0 d_armed d_start_sel1 d_start_sel0 d_start_force
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_resetb d_clkin] to_logic
acontrol [d_tapn3 d_tapn2 d_tapn1 d_tapn0 d_tapp3 d_tapp2 d_tapp1 d_tapp0 d_armed d_start_sel1 d_start_sel0 d_start_force
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_resetb d_clkin]
+ [d_code_nz d_hsel2 d_hsel1 d_hsel0 d_match d_esel2 d_esel1 d_esel0 d_ssel2 d_ssel1 d_ssel0] dalpwm_control
abridge_out [d_code_nz d_hsel2 d_hsel1 d_hsel0 d_match d_esel2 d_esel1 d_esel0 d_ssel2 d_ssel1 d_ssel0]
+ [a_code_nz a_hsel2 a_hsel1 a_hsel0 a_match a_esel2 a_esel1 a_esel0 a_ssel2 a_ssel1 a_ssel0] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p

* control outputs through kit buffers
xcode_nz_buffer a_code_nz VSS VSS VDD VDD code_nz sky130_fd_sc_hd__buf_2
xhsel2_buffer a_hsel2 VSS VSS VDD VDD hsel2 sky130_fd_sc_hd__buf_2
xhsel1_buffer a_hsel1 VSS VSS VDD VDD hsel1 sky130_fd_sc_hd__buf_2
xhsel0_buffer a_hsel0 VSS VSS VDD VDD hsel0 sky130_fd_sc_hd__buf_2
* The logic top has no match buffer. This one drives the match pin as the control's output gate
* would, after the routed control's answer, which the testbench gives d_cosim as its delay.
xmatch_buffer a_match VSS VSS VDD VDD match sky130_fd_sc_hd__buf_2
xesel2_buffer a_esel2 VSS VSS VDD VDD esel2 sky130_fd_sc_hd__buf_2
xesel1_buffer a_esel1 VSS VSS VDD VDD esel1 sky130_fd_sc_hd__buf_2
xesel0_buffer a_esel0 VSS VSS VDD VDD esel0 sky130_fd_sc_hd__buf_2
xssel2_buffer a_ssel2 VSS VSS VDD VDD ssel2 sky130_fd_sc_hd__buf_2
xssel1_buffer a_ssel1 VSS VSS VDD VDD ssel1 sky130_fd_sc_hd__buf_2
xssel0_buffer a_ssel0 VSS VSS VDD VDD ssel0 sky130_fd_sc_hd__buf_2

.ends dalpwm
