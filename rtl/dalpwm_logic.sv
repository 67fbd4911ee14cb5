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
    wire [2:0] ssel;
    wire [2:0] esel;
    wire       match;
    wire [2:0] hsel;
    wire       code_nz;
    wire [2:0] ssel_control;
    wire [2:0] esel_control;
    wire       match_control;
    wire [2:0] hsel_control;
    wire       code_nz_control;

    // input buffers
    sky130_fd_sc_hd__buf_2 clkin_buffer  (.A (CLKIN),  .X (clkin_core));
    sky130_fd_sc_hd__buf_2 resetb_buffer (.A (RESETB), .X (resetb_core));

    edge_path edges (
        .TAPP    (TAPP),
        .TAPN    (TAPN),
        .CLKIN   (clkin_core),
        .RESETB  (resetb_core),
        .ssel    (ssel),
        .esel    (esel),
        .match   (match),
        .hsel    (hsel),
        .code_nz (code_nz),
        .PWM     (PWM),
        .HOLD    (HOLD),
        .armed   (armed)
    );

    dalpwm_control control (
        .CLKIN       (clkin_core),
        .RESETB      (resetb_core),
        .CODE        (CODE),
        .START_FORCE (START_FORCE),
        .START_SEL   (START_SEL),
        .armed       (armed),
        .TAPP        (TAPP),
        .TAPN        (TAPN),
        .ssel        (ssel_control),
        .esel        (esel_control),
        .match       (match_control),
        .hsel        (hsel_control),
        .code_nz     (code_nz_control)
    );

    // control outputs into the edge path
    sky130_fd_sc_hd__buf_2 code_nz_buffer (.A (code_nz_control), .X (code_nz));
    sky130_fd_sc_hd__buf_2 hsel_buffer_2  (.A (hsel_control[2]), .X (hsel[2]));
    sky130_fd_sc_hd__buf_2 hsel_buffer_1  (.A (hsel_control[1]), .X (hsel[1]));
    sky130_fd_sc_hd__buf_2 hsel_buffer_0  (.A (hsel_control[0]), .X (hsel[0]));
    sky130_fd_sc_hd__buf_2 match_buffer   (.A (match_control),   .X (match));
    sky130_fd_sc_hd__buf_2 esel_buffer_2  (.A (esel_control[2]), .X (esel[2]));
    sky130_fd_sc_hd__buf_2 esel_buffer_1  (.A (esel_control[1]), .X (esel[1]));
    sky130_fd_sc_hd__buf_2 esel_buffer_0  (.A (esel_control[0]), .X (esel[0]));
    sky130_fd_sc_hd__buf_2 ssel_buffer_2  (.A (ssel_control[2]), .X (ssel[2]));
    sky130_fd_sc_hd__buf_2 ssel_buffer_1  (.A (ssel_control[1]), .X (ssel[1]));
    sky130_fd_sc_hd__buf_2 ssel_buffer_0  (.A (ssel_control[0]), .X (ssel[0]));

endmodule
