`timescale 1ns / 1ps

module dalpwm_control (
    input  logic       CLKIN,
    input  logic       RESETB,
    input  logic [7:0] CODE,
    input  logic       START_FORCE,
    input  logic [1:0] START_SEL,
    input  logic       armed,
    input  logic [3:0] TAPP,
    input  logic [3:0] TAPN,
    output logic [2:0] ssel,
    output logic [2:0] esel,
    output logic       match,
    output logic [2:0] hsel,
    output logic       code_nz
);

    // start draw lfsr, x^16 + x^14 + x^13 + x^11 + 1
    localparam logic [15:0] DRAW_SEED = 16'hACE1;

    // edge counter lfsr, x^6 + x^5 + 1
    localparam logic [5:0] COUNT_SEED = 6'b000001;

    function automatic logic [5:0] count_step(input logic [5:0] state);
        return {state[4:0], state[5] ^ state[4]};
    endfunction

    function automatic logic [5:0] count_state(input logic [5:0] edges);
        logic [5:0] state;
        state = COUNT_SEED;
        for (int i = 0; i < 33; i++)
            if (i < int'(edges))
                state = count_step(state);
        return state;
    endfunction

    // period inputs, sampled on clkin
    logic [15:0] draw_lfsr;
    logic [1:0]  draw;
    logic [7:0]  code_next;
    logic        force_next;
    logic [1:0]  sel_next;
    logic [1:0]  draw_step;
    logic [1:0]  start_next;

    assign draw_step = (draw == 2'd2) ? (draw_lfsr[0] ? 2'd1 : 2'd0)
                     : (draw == 2'd1) ? (draw_lfsr[0] ? 2'd0 : 2'd2)
                     :                  (draw_lfsr[0] ? 2'd2 : 2'd1);

    always_ff @(posedge CLKIN or negedge RESETB)
        if (!RESETB) begin
            draw_lfsr  <= DRAW_SEED;
            draw       <= 2'd0;
            code_next  <= 8'd0;
            force_next <= 1'b0;
            sel_next   <= 2'd0;
        end else begin
            draw_lfsr  <= {draw_lfsr[14:0],
                           draw_lfsr[15] ^ draw_lfsr[13] ^ draw_lfsr[12] ^ draw_lfsr[10]};
            draw       <= draw_step;
            code_next  <= CODE;
            force_next <= START_FORCE;
            sel_next   <= START_SEL;
        end

    // a captured START_SEL of 3 would hold no stage
    assign start_next = !force_next        ? draw
                      : (sel_next == 2'd3) ? 2'd0
                      :                      sel_next;

    // period configuration, loaded when the ring stops
    logic [7:0] code;
    logic [1:0] start;

    always_ff @(negedge armed or negedge RESETB)
        if (!RESETB) begin
            code  <= 8'd0;
            start <= 2'd0;
        end else begin
            code  <= code_next;
            start <= start_next;
        end

    // decode
    logic [5:0] laps;
    logic [1:0] end_tap;
    logic       end_on_n;
    logic [5:0] target;
    logic [5:0] target_state;
    logic       preset;

    assign laps     = code[7:2];
    assign end_tap  = code[1:0] + start;
    assign end_on_n = (end_tap < start) ^ laps[0];

    assign ssel    = {1'b0, start};
    assign esel    = {end_on_n, end_tap};
    assign hsel    = {start == 2'd2, start == 2'd1, start == 2'd0};
    assign code_nz = |code;

    // other-polarity edges seen before the end edge
    assign target       = 6'((7'(laps) + 7'd1) >> 1);
    assign target_state = count_state(target);
    assign preset       = (target == 6'd0);

    // edge counters on the end tap
    logic       clock_p;
    logic       clock_n;
    logic [5:0] count_p;
    logic [5:0] count_n;
    logic       match_p;
    logic       match_n;

    assign clock_p = TAPP[end_tap];
    assign clock_n = TAPN[end_tap];

    always_ff @(posedge clock_p or negedge armed)
        if (!armed) begin
            count_p <= COUNT_SEED;
            match_p <= 1'b0;
        end else begin
            count_p <= count_step(count_p);
            match_p <= (count_step(count_p) == target_state);
        end

    always_ff @(posedge clock_n or negedge armed)
        if (!armed) begin
            count_n <= COUNT_SEED;
            match_n <= 1'b0;
        end else begin
            count_n <= count_step(count_n);
            match_n <= (count_step(count_n) == target_state);
        end

    // the end flop samples on one polarity, so its match comes from the other
    assign match = preset | (end_on_n ? match_p : match_n);

endmodule
