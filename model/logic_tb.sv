`timescale 1ps / 1fs

module logic_tb;

`include "periods.svh"

    localparam real TOLERANCE = 1.0;
    localparam int  SHOWN     = 20;

    int failures;
    int checks;

    task automatic check(input bit good, input int period, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail period %0d: %s", period, what);
        end
    endtask

    // expected timing from the delays that the model holds at this trim
    function automatic real expected_rise(input int start);
        return dut.arm_path[start] + dut.release_delay[start] + dut.first_conv[start] + dut.start_path[start];
    endfunction

    // The wavefront leaves stage 2s rising and changes polarity each time it passes from stage 7
    // to stage 0. Tap k reads stage 2k + 1, so edge c of tap (r + s) mod 4 comes
    // 2 ((r + s) mod 4 - s) + 8 c stage events after the start tap's first edge.
    function automatic real expected_width(input int code, input int start);
        int  tap;
        int  events;
        int  position;
        bit  rising;
        real width;
        tap    = (code % 4 + start) % 4;
        events = 2 * ((tap - start + 4) % 4) + 8 * (code / 4);
        width  = 0.0;
        rising = 1'b1;
        for (int e = 1; e <= events; e++) begin
            position = 2 * start + 1 + e;
            rising   = (position / 8) % 2 == 0;
            width   += rising ? dut.stage_rise[position % 8] : dut.stage_fall[position % 8];
        end
        if (rising)
            width += dut.conv_p[tap] + dut.end_path_p[tap];
        else
            width += dut.conv_n[tap] + dut.end_path_n[tap];
        return width - dut.conv_p[start] - dut.start_path[start];
    endfunction

    function automatic bit near(input real value, input real wanted);
        return value >= wanted - TOLERANCE && value <= wanted + TOLERANCE;
    endfunction

    task automatic check_periods;
        int  wanted_start;
        int  previous_draw;
        int  draws [3];
        int  start;
        int  code;
        real rise;
        real fall;
        previous_draw = -1;
        for (int i = 0; i <= now_period; i++) begin
            start = start_of[i];
            code  = applied[i];

            // start of the period
            if (after_reset[i])
                wanted_start = 0;
            else if (force_pins[i - 1])
                wanted_start = (select_pins[i - 1] == 3) ? 0 : select_pins[i - 1];
            else
                wanted_start = -1;
            check(start >= 0, i, "no HOLD line was released");
            if (wanted_start >= 0)
                check(start == wanted_start, i, $sformatf("ran from start %0d, forced %0d", start, wanted_start));
            else if (start >= 0) begin
                if (previous_draw >= 0)
                    check(start != previous_draw, i, $sformatf("the LFSR drew start %0d twice in a row", start));
                draws[start]++;
            end
            previous_draw = (wanted_start < 0) ? start : -1;

            // pulse
            if (start < 0)
                continue;
            rise = expected_rise(start);
            fall = rise + expected_width(code, start);
            if (reset_at[i] >= 0.0 && reset_at[i] < fall)
                fall = reset_at[i];
            if (code == 0 || fall <= rise) begin
                check(pulses[i] == 0, i, $sformatf("code %0d gave %0d pulses, none wanted", code, pulses[i]));
                continue;
            end
            check(pulses[i] == 1, i, $sformatf("code %0d from start %0d gave %0d pulses", code, start, pulses[i]));
            if (pulses[i] == 0)
                continue;
            check(near(rise_at[i], rise), i, $sformatf("code %0d from start %0d rose at %.3f ps, not %.3f ps",
                                                       code, start, rise_at[i], rise));
            if (fall_at[i] < 0.0)
                check(1'b0, i, $sformatf("code %0d from start %0d never fell", code, start));
            else
                check(near(width_of(i), fall - rise), i, $sformatf("code %0d from start %0d lasted %.3f ps, not %.3f ps",
                                                                   code, start, width_of(i), fall - rise));
        end
        for (int s = 0; s < 3; s++)
            check(draws[s] > 0, -1, $sformatf("the LFSR never drew start %0d", s));
    endtask

    function automatic int order(input int start, input int index);
        if (start == 0)
            return index;
        if (start == 1)
            return 255 - index;
        return (101 * index + 50) % 256;
    endfunction

    task automatic run_period_with_reset(input int code, input bit forced, input int select,
                                         input real after_rise, input real low_for);
        fork
            run_period(code, forced, select);
            begin
                #(PERIOD / 2 + after_rise);
                RESETB = 1'b0;
                #(low_for);
                RESETB = 1'b1;
            end
        join
    endtask

    initial begin
        trim_code = 16;
        begin_reset;

        // first period after reset, whose pins wait a period
        run_period(5, 1'b1, 1);

        // every code from every forced start, the code changing every period
        for (int start = 0; start < 3; start++)
            for (int index = 0; index < 256; index++)
                run_period(order(start, index), 1'b1, start);

        // START_SEL 3 reads as start 0
        for (int index = 0; index < 16; index++)
            run_period((37 * index + 3) % 256, 1'b1, 3);

        // forced start changing every period
        for (int index = 0; index < 48; index++)
            run_period((53 * index + 7) % 256, 1'b1, index % 4);

        // LFSR starts
        for (int index = 0; index < 400; index++)
            run_period((29 * index + 11) % 256, 1'b0, 0);

        // RESETB low inside a code 200 pulse, then the periods after reset
        run_period(200, 1'b1, 1);
        run_period_with_reset(33, 1'b1, 2, 30000.0, 5000.0);
        run_period(64, 1'b1, 1);
        run_period(10, 1'b0, 0);
        run_period(255, 1'b0, 0);

        // RESETB low while the ring is held
        run_period(8, 1'b1, 0);
        run_period_with_reset(20, 1'b1, 1, 20000.0, 5000.0);
        run_period(3, 1'b1, 2);
        run_period(0, 1'b0, 0);
        run_period(100, 1'b0, 0);
        run_period(1, 1'b1, 0);
        settle;

        check_periods;
        $display("logic failures %0d checks %0d", failures, checks);
        $finish(0);
    end

endmodule
