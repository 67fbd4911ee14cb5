`timescale 1ns / 1ps

// din = {CODE[7:3], TAPP0, clock}, dout = running
// The code must end on a TAPP0 rise of the start tap, so its three low bits
// are zero and only CODE[7:3] is taken. A clock rise while the ring still runs
// starts no period.
module hold_driver (
    input  logic [6:0] din,
    output logic       dout
);

    logic       clock;
    logic       tap;
    logic [4:0] last_rise;
    logic [4:0] rises;
    logic       released;
    logic       ended;

    assign clock = din[0];
    assign tap = din[1];

    initial begin
        last_rise = 5'd0;
        rises = 5'd0;
        released = 1'b0;
        ended = 1'b0;
    end

    // the ring runs while the two toggles differ
    always_ff @(posedge clock)
        if (released == ended) begin
            released <= !ended;
            last_rise <= din[6:2];
        end

    // edge 2m of the start tap is its TAPP rise m
    always_ff @(posedge tap)
        if (released != ended) begin
            if (rises == last_rise) begin
                ended <= released;
                rises <= 5'd0;
            end else
                rises <= rises + 5'd1;
        end

    assign dout = released ^ ended;

endmodule
