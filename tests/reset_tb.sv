`timescale 1ns / 1ps

module reset_tb;

    localparam real STAGE_DELAY = 0.15;
    localparam real CLKIN_HALF_PERIOD = 50.0;
    localparam real RESET_AT = 1.0;
    localparam real CHECK_FROM = 5.0;
    localparam real RELEASE_AT = 237.3;
    localparam real STOP_AT = 860.0;
    localparam real SAMPLE_STEP = 0.05;

    logic       CLKIN = 1'b0;
    logic       RESETB;
    logic [7:0] CODE = 8'd37;
    logic       START_FORCE = 1'b0;
    logic [1:0] START_SEL = 2'd0;
    wire  [3:0] TAPP;
    wire  [3:0] TAPN;
    wire        PWM;
    wire  [2:0] HOLD;

    dalpwm_logic dut (
        .TAPP        (TAPP),
        .TAPN        (TAPN),
        .CLKIN       (CLKIN),
        .RESETB      (RESETB),
        .CODE        (CODE),
        .START_FORCE (START_FORCE),
        .START_SEL   (START_SEL),
        .PWM         (PWM),
        .HOLD        (HOLD)
    );

    always #(CLKIN_HALF_PERIOD) CLKIN = ~CLKIN;

    // behavioural ring, OUTP of every stage, stage 7 crossed into stage 0
    // The ring runs free until reset is released, so that the counters see tap
    // edges while they are held, and obeys HOLD after that.
    logic [7:0] stage = 8'b0;
    logic       ring_free = 1'b1;
    wire  [7:0] held = ring_free ? 8'b0 : {3'b000, HOLD[2], 1'b0, HOLD[1], 1'b0, HOLD[0]};

    always #(STAGE_DELAY) stage <= {stage[6:0], ~stage[7]} & ~held;

    genvar tap;
    for (tap = 0; tap < 4; tap++) begin : taps
        assign TAPP[tap] = stage[2 * tap + 1];
        assign TAPN[tap] = ~stage[2 * tap + 1];
    end

    // outputs and control outputs under check
    wire [15:0] checked = {PWM, HOLD, dut.ssel, dut.esel, dut.match, dut.hsel, dut.code_nz, dut.armed};

    int samples = 0;
    int unknown = 0;
    int pulses = 0;

    always #(SAMPLE_STEP)
        if ($realtime >= CHECK_FROM) begin
            samples++;
            if ($isunknown(checked)) begin
                if (unknown == 0)
                    $display("first unknown at %0.2f ns: PWM %b HOLD %b ssel %b esel %b match %b hsel %b code_nz %b armed %b",
                             $realtime, PWM, HOLD, dut.ssel, dut.esel, dut.match, dut.hsel, dut.code_nz, dut.armed);
                unknown++;
            end
        end

    always @(posedge PWM) pulses++;

    // RESETB floats for the first ns, so every flop sees its falling edge
    initial begin
        #(RESET_AT) RESETB = 1'b0;
        #(RELEASE_AT - RESET_AT) RESETB = 1'b1;
        ring_free = 1'b0;
        #(STOP_AT - RELEASE_AT);
        $display("reset test: samples %0d, unknown %0d, pulses %0d", samples, unknown, pulses);
        $finish;
    end

endmodule
