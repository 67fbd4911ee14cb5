module edge_path (
    input  wire [3:0] TAPP,
    input  wire [3:0] TAPN,
    input  wire       CLKIN,
    input  wire       RESETB,
    input  wire [2:0] ssel,
    input  wire [2:0] esel,
    input  wire       match,
    input  wire [2:0] hsel,
    input  wire       code_nz,
    output wire       PWM,
    output wire [2:0] HOLD,
    output wire       armed
);

    wire tie_high;
    wire tie_low;
    wire start_p;
    wire start_n;
    wire start_clock;
    wire end_p;
    wire end_n;
    wire end_clock;
    wire start_q;
    wire end_q;
    wire armed_reset_b;
    wire pwm_gate;
    wire [2:0] hold_gate;

    sky130_fd_sc_hd__conb_1 tie (
        .HI (tie_high),
        .LO (tie_low)
    );

    // start edge mux
    sky130_fd_sc_hd__mux4_1 start_mux_p (
        .A0 (TAPP[0]),
        .A1 (TAPP[1]),
        .A2 (TAPP[2]),
        .A3 (TAPP[3]),
        .S0 (ssel[0]),
        .S1 (ssel[1]),
        .X  (start_p)
    );

    sky130_fd_sc_hd__mux4_1 start_mux_n (
        .A0 (TAPN[0]),
        .A1 (TAPN[1]),
        .A2 (TAPN[2]),
        .A3 (TAPN[3]),
        .S0 (ssel[0]),
        .S1 (ssel[1]),
        .X  (start_n)
    );

    sky130_fd_sc_hd__mux2_1 start_mux (
        .A0 (start_p),
        .A1 (start_n),
        .S  (ssel[2]),
        .X  (start_clock)
    );

    // end edge mux
    sky130_fd_sc_hd__mux4_1 end_mux_p (
        .A0 (TAPP[0]),
        .A1 (TAPP[1]),
        .A2 (TAPP[2]),
        .A3 (TAPP[3]),
        .S0 (esel[0]),
        .S1 (esel[1]),
        .X  (end_p)
    );

    sky130_fd_sc_hd__mux4_1 end_mux_n (
        .A0 (TAPN[0]),
        .A1 (TAPN[1]),
        .A2 (TAPN[2]),
        .A3 (TAPN[3]),
        .S0 (esel[0]),
        .S1 (esel[1]),
        .X  (end_n)
    );

    sky130_fd_sc_hd__mux2_1 end_mux (
        .A0 (end_p),
        .A1 (end_n),
        .S  (esel[2]),
        .X  (end_clock)
    );

    // pulse flops
    sky130_fd_sc_hd__dfrtp_1 start_flop (
        .CLK     (start_clock),
        .D       (tie_high),
        .RESET_B (armed),
        .Q       (start_q)
    );

    sky130_fd_sc_hd__dfrtp_1 end_flop (
        .CLK     (end_clock),
        .D       (match),
        .RESET_B (armed),
        .Q       (end_q)
    );

    // armed until the end edge
    sky130_fd_sc_hd__and2b_1 armed_reset (
        .A_N (end_q),
        .B   (RESETB),
        .X   (armed_reset_b)
    );

    sky130_fd_sc_hd__dfrtp_1 armed_flop (
        .CLK     (CLKIN),
        .D       (tie_high),
        .RESET_B (armed_reset_b),
        .Q       (armed)
    );

    // output
    sky130_fd_sc_hd__and4b_1 pwm_and (
        .A_N (end_q),
        .B   (start_q),
        .C   (armed),
        .D   (code_nz),
        .X   (pwm_gate)
    );

    sky130_fd_sc_hd__buf_4 pwm_buffer (
        .A (pwm_gate),
        .X (PWM)
    );

    // hold drivers
    sky130_fd_sc_hd__and2b_1 hold_and_0 (
        .A_N (armed),
        .B   (hsel[0]),
        .X   (hold_gate[0])
    );

    sky130_fd_sc_hd__and2b_1 hold_and_1 (
        .A_N (armed),
        .B   (hsel[1]),
        .X   (hold_gate[1])
    );

    sky130_fd_sc_hd__and2b_1 hold_and_2 (
        .A_N (armed),
        .B   (hsel[2]),
        .X   (hold_gate[2])
    );

    sky130_fd_sc_hd__buf_2 hold_buffer_0 (
        .A (hold_gate[0]),
        .X (HOLD[0])
    );

    sky130_fd_sc_hd__buf_2 hold_buffer_1 (
        .A (hold_gate[1]),
        .X (HOLD[1])
    );

    sky130_fd_sc_hd__buf_2 hold_buffer_2 (
        .A (hold_gate[2]),
        .X (HOLD[2])
    );

endmodule
