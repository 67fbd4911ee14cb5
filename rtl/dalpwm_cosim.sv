`timescale 1ns / 1ps

// din = {TAPN[3:0], TAPP[3:0], armed, START_SEL[1:0], START_FORCE, CODE[7:0], RESETB, CLKIN}, dout = {code_nz, hsel[2:0], match, esel[2:0], ssel[2:0]}
module dalpwm_cosim (
    input  logic [21:0] din,
    output logic [10:0] dout
);

    dalpwm_control control (
        .CLKIN       (din[0]),
        .RESETB      (din[1]),
        .CODE        (din[9:2]),
        .START_FORCE (din[10]),
        .START_SEL   (din[12:11]),
        .armed       (din[13]),
        .TAPP        (din[17:14]),
        .TAPN        (din[21:18]),
        .ssel        (dout[2:0]),
        .esel        (dout[5:3]),
        .match       (dout[6]),
        .hsel        (dout[9:7]),
        .code_nz     (dout[10])
    );

endmodule
