`timescale 1ns / 1ps

module dalpwm_logic (
    input  wire [3:0] TAPP,
    input  wire [3:0] TAPN,
    input  wire       CLKIN,
    input  wire       RESETB,
    input  wire [7:0] CODE,
    input  wire       START_FORCE,
    input  wire [1:0] START_SEL,
    output wire       PWM,
    output wire [2:0] HOLD
);

    wire       clkin_core;
    wire       resetb_core;
    wire       armed;
    wire [3:0] counter_tapp;
    wire [3:0] counter_tapn;
    wire       clkin_control;
    wire       resetb_control;
    wire       armed_control;
    wire [2:0] ssel;
    wire [2:0] esel;
    wire       match;
    wire [2:0] hsel;
    wire       code_nz;
    wire [2:0] ssel_control;
    wire [2:0] esel_control;
    wire [2:0] hsel_control;
    wire       code_nz_control;

    // input buffers
    sky130_fd_sc_hd__buf_2 clkin_buffer  (.A (CLKIN),  .X (clkin_core));
    sky130_fd_sc_hd__buf_2 resetb_buffer (.A (RESETB), .X (resetb_core));

    // The edge path keeps its nets unbuffered, so the control takes its own
    // copies of CLKIN, RESETB and armed, which the flow may buffer. One strong
    // buffer drives the resets of all the counters, because under a fanout
    // limit the flow chained weak buffers and the resets lifted 6 ns late.
    sky130_fd_sc_hd__buf_2 clkin_control_buffer  (.A (clkin_core),  .X (clkin_control));
    sky130_fd_sc_hd__buf_2 resetb_control_buffer (.A (resetb_core), .X (resetb_control));
    sky130_fd_sc_hd__clkbuf_16 armed_buffer      (.A (armed),       .X (armed_control));

    edge_path edges (
        .TAPP         (TAPP),
        .TAPN         (TAPN),
        .CLKIN        (clkin_core),
        .RESETB       (resetb_core),
        .ssel         (ssel),
        .esel         (esel),
        .match        (match),
        .hsel         (hsel),
        .code_nz      (code_nz),
        .counter_tapp (counter_tapp),
        .counter_tapn (counter_tapn),
        .PWM          (PWM),
        .HOLD         (HOLD),
        .armed        (armed)
    );

    dalpwm_control control (
        .CLKIN       (clkin_control),
        .RESETB      (resetb_control),
        .CODE        (CODE),
        .START_FORCE (START_FORCE),
        .START_SEL   (START_SEL),
        .armed       (armed_control),
        .TAPP        (counter_tapp),
        .TAPN        (counter_tapn),
        .ssel        (ssel_control),
        .esel        (esel_control),
        .match       (match),
        .hsel        (hsel_control),
        .code_nz     (code_nz_control)
    );

    // control outputs into the edge path
    // match has no buffer, because one would take a quarter of its half ring
    // period at the slow corner
    sky130_fd_sc_hd__buf_2 code_nz_buffer (.A (code_nz_control), .X (code_nz));
    sky130_fd_sc_hd__buf_2 hsel_buffer_2  (.A (hsel_control[2]), .X (hsel[2]));
    sky130_fd_sc_hd__buf_2 hsel_buffer_1  (.A (hsel_control[1]), .X (hsel[1]));
    sky130_fd_sc_hd__buf_2 hsel_buffer_0  (.A (hsel_control[0]), .X (hsel[0]));
    sky130_fd_sc_hd__buf_2 esel_buffer_2  (.A (esel_control[2]), .X (esel[2]));
    sky130_fd_sc_hd__buf_2 esel_buffer_1  (.A (esel_control[1]), .X (esel[1]));
    sky130_fd_sc_hd__buf_2 esel_buffer_0  (.A (esel_control[0]), .X (esel[0]));
    sky130_fd_sc_hd__buf_2 ssel_buffer_2  (.A (ssel_control[2]), .X (ssel[2]));
    sky130_fd_sc_hd__buf_2 ssel_buffer_1  (.A (ssel_control[1]), .X (ssel[1]));
    sky130_fd_sc_hd__buf_2 ssel_buffer_0  (.A (ssel_control[0]), .X (ssel[0]));

endmodule
