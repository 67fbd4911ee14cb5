`timescale 1ps / 1fs

module model_tb;

`include "periods.svh"

    // production tester
    localparam int  LOW_CODE    = 8;
    localparam int  HIGH_CODE   = 200;
    localparam real STEP_TARGET = 300.0;
    localparam int  TRIM_BITS   = 5;

    int count = 48;

    task automatic mean_width(input int first, input int last, input int code, output real mean);
        real total;
        int  found;
        total = 0.0;
        found = 0;
        for (int i = first; i <= last; i++)
            if (applied[i] == code) begin
                if (pulses[i] != 1 || fall_at[i] < 0.0)
                    $fatal(1, "period %0d: code %0d gave %0d pulses", i, code, pulses[i]);
                total += width_of(i);
                found++;
            end
        if (found != count)
            $fatal(1, "code %0d ran %0d periods, not %0d", code, found, count);
        mean = total / found;
    endtask

    task automatic measure_step(input int trial, output real step);
        int  first;
        real low;
        real high;
        trim_code = trial;
        first = clock_at.size();
        repeat (count) run_period(LOW_CODE, 1'b0, 0);
        repeat (count) run_period(HIGH_CODE, 1'b0, 0);

        // the second idle period closes the last code 200 period at the old trim
        repeat (2) run_period(0, 1'b0, 0);
        mean_width(first, clock_at.size() - 1, LOW_CODE, low);
        mean_width(first, clock_at.size() - 1, HIGH_CODE, high);
        step = (high - low) / (HIGH_CODE - LOW_CODE);
        if (!(step > 0.0))
            $fatal(1, "trim %0d: the trim codes give a step of %.3f ps", trial, step);
        $display("trial %0d low %.6f high %.6f step %.6f", trial, low, high, step);
    endtask

    task automatic tester_trim;
        int  code;
        int  trial;
        real step;
        bit  measured [32];
        code = 0;
        for (int position = TRIM_BITS - 1; position >= 0; position--) begin
            trial = code | (1 << position);
            measure_step(trial, step);
            measured[trial] = 1'b1;
            if (step >= STEP_TARGET)
                code = trial;
        end
        if (!measured[code])
            measure_step(code, step);
        $display("trim %0d", code);
    endtask

    // a period without exactly one finished pulse is counted, not averaged, so that a code that
    // outlasts CLKIN at a slow corner shows as such
    task automatic sweep;
        real total [256];
        int  found [256];
        int  bad [256];
        for (int code = 0; code < 256; code++)
            repeat (count) run_period(code, 1'b0, 0);
        run_period(0, 1'b0, 0);
        settle;

        for (int i = 0; i <= now_period; i++) begin
            if (applied[i] == 0) begin
                if (pulses[i] != 0)
                    bad[0]++;
            end else if (pulses[i] != 1 || fall_at[i] < 0.0)
                bad[applied[i]]++;
            else begin
                total[applied[i]] += width_of(i);
                found[applied[i]]++;
            end
        end
        $display("code 0 width %.6f bad %0d", 0.0, bad[0]);
        for (int code = 1; code < 256; code++) begin
            if (found[code] + bad[code] != count)
                $fatal(1, "code %0d ran %0d periods, not %0d", code, found[code] + bad[code], count);
            $display("code %0d width %.6f bad %0d", code, found[code] > 0 ? total[code] / found[code] : -1.0,
                     bad[code]);
        end
    endtask

    function automatic string shown(input int value);
        string text;
        text = "none";
        if (value >= 0)
            text = $sformatf("%0d", value);
        return text;
    endfunction

    function automatic string shown_time(input real value);
        string text;
        text = "none";
        if (value >= 0.0)
            text = $sformatf("%.6f", value);
        return text;
    endfunction

    task automatic listed_periods(input string path);
        int    fd;
        int    line_number;
        int    code;
        int    forced;
        int    select;
        string line;
        string rest;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "stimulus %s: can't open the file", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", rest) <= 0)
                continue;
            if ($sscanf(line, "%d %d %d %s", code, forced, select, rest) != 3
                || code < 0 || code > 255 || forced < 0 || forced > 1 || select < 0 || select > 3)
                $fatal(1, "stimulus %s line %0d: '%s' is not 'code force select'", path, line_number, line);
            run_period(code, forced, select);
        end
        $fclose(fd);
        settle;
        for (int i = 0; i <= now_period; i++)
            $display("period %0d start %s pulses %0d rise %s fall %s", i, shown(start_of[i]), pulses[i],
                     shown_time(rise_at[i]), shown_time(fall_at[i]));
    endtask

    initial begin
        string job;
        string path;

        if (!$value$plusargs("job=%s", job))
            $fatal(1, "model_tb: no +job=trim, periods or sweep");
        if ($value$plusargs("count=%d", count) && count < 1)
            $fatal(1, "model_tb: +count must be at least 1");
        if (job != "trim") begin
            if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 31)
                $fatal(1, "model_tb: +trim=0 to 31 is needed");
        end

        begin_reset;
        if (job == "trim")
            tester_trim;
        else if (job == "sweep")
            sweep;
        else if (job == "periods") begin
            if (!$value$plusargs("stimulus=%s", path))
                $fatal(1, "model_tb: no +stimulus=FILE");
            listed_periods(path);
        end else
            $fatal(1, "model_tb: unknown job '%s'", job);
        $finish(0);
    end

endmodule
