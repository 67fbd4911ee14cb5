// two-cell edge path for the wire tests: an input port into a buffer, the buffer into an inverter
// that drives an output port
module edge_path (
    input  wire [1:0] TAP,
    output wire       PWM
);
    wire middle;
    sky130_fd_sc_hd__buf_2 first (.A (TAP[1]), .X (middle));
    sky130_fd_sc_hd__inv_2 second (.A (middle), .Y (PWM));
endmodule
