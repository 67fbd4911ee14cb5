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
    output wire [3:0] counter_tapp,
    output wire [3:0] counter_tapn,
    output wire       PWM,
    output wire [2:0] HOLD,
    output wire       armed
);

    wire tie_high;
    wire tie_low;
    wire start_p01_b;
    wire start_p23_b;
    wire start_n01_b;
    wire start_n23_b;
    wire start_p;
    wire start_n;
    wire start_edge_b;
    wire start_edge;
    wire start_delayed;
    wire start_clock;
    wire end_p01_b;
    wire end_p23_b;
    wire end_n01_b;
    wire end_n23_b;
    wire end_p;
    wire end_n;
    wire end_edge_b;
    wire end_edge;
    wire end_delayed;
    wire end_clock;
    wire start_q;
    wire start_q_n;
    wire end_q;
    wire end_q_n;
    wire armed_reset_b;
    wire pwm_gate;
    wire [2:0] hold_gate;

    sky130_fd_sc_hd__conb_1 tie (
        .HI (tie_high),
        .LO (tie_low)
    );

    // Every tap drives one buffer into its own counters, so that each tap net
    // carries the same three pins whatever the control makes of its copy.
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_p0 (.A (TAPP[0]), .X (counter_tapp[0]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_p1 (.A (TAPP[1]), .X (counter_tapp[1]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_p2 (.A (TAPP[2]), .X (counter_tapp[2]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_p3 (.A (TAPP[3]), .X (counter_tapp[3]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_n0 (.A (TAPN[0]), .X (counter_tapn[0]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_n1 (.A (TAPN[1]), .X (counter_tapn[1]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_n2 (.A (TAPN[2]), .X (counter_tapn[2]));
    sky130_fd_sc_hd__clkbuf_4 counter_buffer_n3 (.A (TAPN[3]), .X (counter_tapn[3]));

    // Each edge mux is a tree of inverting 2:1 muxes with an inverter after it.
    // A tap edge meets a two-NMOS pull-down and a two-PMOS pull-up in turn, so
    // the tree passes both phases of the tap nearly whole at every corner.
    // mux2i_2 throughout, because the A1 input of mux2i_1 lags its A0 by 24 to
    // 35 ps at the slow corner.

    // start edge mux
    sky130_fd_sc_hd__mux2i_2 start_mux_p01 (.A0 (TAPP[0]), .A1 (TAPP[1]), .S (ssel[0]), .Y (start_p01_b));
    sky130_fd_sc_hd__mux2i_2 start_mux_p23 (.A0 (TAPP[2]), .A1 (TAPP[3]), .S (ssel[0]), .Y (start_p23_b));
    sky130_fd_sc_hd__mux2i_2 start_mux_n01 (.A0 (TAPN[0]), .A1 (TAPN[1]), .S (ssel[0]), .Y (start_n01_b));
    sky130_fd_sc_hd__mux2i_2 start_mux_n23 (.A0 (TAPN[2]), .A1 (TAPN[3]), .S (ssel[0]), .Y (start_n23_b));
    sky130_fd_sc_hd__mux2i_2 start_mux_p (.A0 (start_p01_b), .A1 (start_p23_b), .S (ssel[1]), .Y (start_p));
    sky130_fd_sc_hd__mux2i_2 start_mux_n (.A0 (start_n01_b), .A1 (start_n23_b), .S (ssel[1]), .Y (start_n));
    sky130_fd_sc_hd__mux2i_2 start_mux (.A0 (start_p), .A1 (start_n), .S (ssel[2]), .Y (start_edge_b));
    sky130_fd_sc_hd__clkinv_1 start_invert (.A (start_edge_b), .Y (start_edge));

    // end edge mux
    sky130_fd_sc_hd__mux2i_2 end_mux_p01 (.A0 (TAPP[0]), .A1 (TAPP[1]), .S (esel[0]), .Y (end_p01_b));
    sky130_fd_sc_hd__mux2i_2 end_mux_p23 (.A0 (TAPP[2]), .A1 (TAPP[3]), .S (esel[0]), .Y (end_p23_b));
    sky130_fd_sc_hd__mux2i_2 end_mux_n01 (.A0 (TAPN[0]), .A1 (TAPN[1]), .S (esel[0]), .Y (end_n01_b));
    sky130_fd_sc_hd__mux2i_2 end_mux_n23 (.A0 (TAPN[2]), .A1 (TAPN[3]), .S (esel[0]), .Y (end_n23_b));
    sky130_fd_sc_hd__mux2i_2 end_mux_p (.A0 (end_p01_b), .A1 (end_p23_b), .S (esel[1]), .Y (end_p));
    sky130_fd_sc_hd__mux2i_2 end_mux_n (.A0 (end_n01_b), .A1 (end_n23_b), .S (esel[1]), .Y (end_n));
    sky130_fd_sc_hd__mux2i_2 end_mux (.A0 (end_p), .A1 (end_n), .S (esel[2]), .Y (end_edge_b));
    sky130_fd_sc_hd__clkinv_1 end_invert (.A (end_edge_b), .Y (end_edge));

    // Both pulse flops take their clock two delay cells behind the mux. The
    // end flop's match is registered half a ring period ahead on a counter
    // clock that passes no mux. At the slow library it rises about 1.1 ns
    // after that clock and falls about 1.9 ns after it, and STA times both, so
    // the delay cells put the end flop's clock between the two, with 0.3 ns of
    // setup and 0.5 ns of hold slack.
    sky130_fd_sc_hd__clkdlybuf4s50_1 start_delay (.A (start_edge), .X (start_delayed));
    sky130_fd_sc_hd__clkdlybuf4s25_1 start_clock_delay (.A (start_delayed), .X (start_clock));

    sky130_fd_sc_hd__clkdlybuf4s50_1 end_delay (.A (end_edge), .X (end_delayed));
    sky130_fd_sc_hd__clkdlybuf4s25_1 end_clock_delay (.A (end_delayed), .X (end_clock));

    // pulse flops
    // Code 0 keeps the start flop clear, because its start and end edges are one edge.
    sky130_fd_sc_hd__dfrbp_1 start_flop (
        .CLK     (start_clock),
        .D       (code_nz),
        .RESET_B (armed),
        .Q       (start_q),
        .Q_N     (start_q_n)
    );

    sky130_fd_sc_hd__dfrbp_1 end_flop (
        .CLK     (end_clock),
        .D       (match),
        .RESET_B (armed),
        .Q       (end_q),
        .Q_N     (end_q_n)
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
    // PWM rises on start_q and falls on end_q_n, so the rising edge takes the
    // flop's rising Q and the gate's falling output, and the falling edge the
    // opposite pair. The inverter is sized so that the two sums match with the
    // routed load of the PWM pin.
    sky130_fd_sc_hd__nand3_2 pwm_nand (
        .A (start_q),
        .B (armed),
        .C (end_q_n),
        .Y (pwm_gate)
    );

    sky130_fd_sc_hd__inv_8 pwm_inverter (
        .A (pwm_gate),
        .Y (PWM)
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
