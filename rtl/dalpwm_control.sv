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

    // Edge counter lfsr, x^6 + x^5 + 1 with XNOR feedback, so that the seed is
    // all zeros and every counter bit resets rather than sets. All ones is the
    // state that it never enters.
    localparam logic [5:0] COUNT_SEED = 6'b000000;
    localparam logic [5:0] COUNT_NEVER = 6'b111111;

    function automatic logic [5:0] count_step(input logic [5:0] state);
        return {state[4:0], !(state[5] ^ state[4])};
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

    // The compare is made bit by bit and registered one edge ahead, against the
    // state two edges before the target, because a whole 6-bit compare and the
    // setup of its flop do not fit in one ring period at the slow corner. The
    // first edge has no registered compare yet and takes its answer from the
    // decode. A counter that does not watch the end edge compares with a state
    // that it never reaches.
    logic [5:0] before_target;
    logic [5:0] two_before_target;
    logic       target_one;

    assign before_target     = {!(target_state[0] ^ target_state[5]), target_state[5:1]};
    assign two_before_target = {!(before_target[0] ^ before_target[5]), before_target[5:1]};
    assign target_one        = (target == 6'd1);

    // Every tap has its own pair of counters, clocked from its buffered copy of
    // the tap, so that no clock passes a mux in the control. Only the pair on
    // the end tap can raise a match, so the choice is an OR of registered bits.
    logic [3:0] match_p;
    logic [3:0] match_n;

    for (genvar tap = 0; tap < 4; tap++) begin : counters
        logic       watch_p;
        logic       watch_n;
        logic [5:0] expected_p;
        logic [5:0] expected_n;
        logic [5:0] count_p;
        logic [5:0] count_n;
        logic [5:0] same_p;
        logic [5:0] same_n;
        logic       seen_p;
        logic       seen_n;
        logic       hit_p;
        logic       hit_n;

        // the end flop samples one polarity, so its match comes from the other
        assign watch_p    = (end_tap == 2'(tap)) && end_on_n;
        assign watch_n    = (end_tap == 2'(tap)) && !end_on_n;
        assign expected_p = watch_p ? two_before_target : COUNT_NEVER;
        assign expected_n = watch_n ? two_before_target : COUNT_NEVER;

        always_ff @(posedge TAPP[tap] or negedge armed)
            if (!armed) begin
                count_p <= COUNT_SEED;
                same_p  <= 6'b000000;
                seen_p  <= 1'b0;
                hit_p   <= 1'b0;
            end else begin
                count_p <= count_step(count_p);
                same_p  <= ~(count_p ^ expected_p);
                seen_p  <= 1'b1;
                hit_p   <= seen_p ? &same_p : watch_p && target_one;
            end

        always_ff @(posedge TAPN[tap] or negedge armed)
            if (!armed) begin
                count_n <= COUNT_SEED;
                same_n  <= 6'b000000;
                seen_n  <= 1'b0;
                hit_n   <= 1'b0;
            end else begin
                count_n <= count_step(count_n);
                same_n  <= ~(count_n ^ expected_n);
                seen_n  <= 1'b1;
                hit_n   <= seen_n ? &same_n : watch_n && target_one;
            end

        assign match_p[tap] = hit_p;
        assign match_n[tap] = hit_n;
    end

    assign match = preset | (|match_p) | (|match_n);

endmodule
