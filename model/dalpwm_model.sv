`timescale 1ps / 1fs

module dalpwm_model (
    input  logic       CLKIN,
    input  logic       RESETB,
    input  logic [7:0] CODE,
    input  logic [4:0] TRIM,
    input  logic       START_FORCE,
    input  logic [1:0] START_SEL,
    output logic       PWM,
    output logic [2:0] HOLD
);

    // delays at the TRIM pins, in ps
    real stage_rise [8];
    real stage_fall [8];
    real release_delay [3];
    real launch [3][2];
    real first_conv [3];
    real conv_p [4];
    real conv_n [4];
    real start_path [3];
    real end_path_p [4];
    real end_path_n [4];
    real arm_path [3];
    real stop_path;

    // delay file
    string file_keys [$];
    real   file_values [$];
    string file_name;
    int    file_line;
    int    set_count;
    int    set_code [2];
    real   dac_offset;
    bit    loaded;
    bit    ready;

    function automatic int find_key(input string key);
        foreach (file_keys[i])
            if (file_keys[i] == key)
                return i;
        return -1;
    endfunction

    function automatic int index_of(input string token, input int count);
        for (int i = 0; i < count; i++)
            if (token == $sformatf("%0d", i))
                return i;
        return -1;
    endfunction

    function automatic int comment_at(input string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] == "#")
                return i;
        return text.len();
    endfunction

    task automatic garbled(input string what);
        $fatal(1, "delays %s line %0d: %s", file_name, file_line, what);
    endtask

    task automatic parse_delay(input string token, input bit signed_value, output real value);
        string rest;
        if ($sscanf(token, "%f%s", value, rest) != 1)
            garbled($sformatf("'%s' is not a number", token));
        if (!signed_value && !(value > 0.0))
            garbled($sformatf("%s is not a positive delay", token));
    endtask

    task automatic store(input string key, input string token, input bit signed_value = 1'b0);
        real value;
        parse_delay(token, signed_value, value);
        if (find_key(key) >= 0)
            garbled($sformatf("%s is given twice", key));
        file_keys.push_back(key);
        file_values.push_back(value);
    endtask

    task automatic indexed(input string word, input string index, input int count, input string token,
                           input bit in_set);
        if (index_of(index, count) < 0)
            garbled($sformatf("%s has no index '%s'", word, index));
        if (in_set && set_count == 0)
            garbled($sformatf("%s comes before any set", word));
        // The held stage sits a few tens of mV from its crossing, so it can cross before HOLD is
        // halfway down and its release delay can be a little below zero.
        if (in_set)
            store($sformatf("set %0d %s %s", set_code[set_count - 1], word, index), token, word == "release");
        else
            store($sformatf("%s %s", word, index), token);
    endtask

    task automatic expect_words(input int found, input int wanted, input string word);
        if (found != wanted)
            garbled($sformatf("%s takes %0d fields, not %0d", word, wanted - 1, found - 1));
    endtask

    function automatic real entry(input string key);
        int place;
        place = find_key(key);
        if (place < 0)
            $fatal(1, "delays %s: no %s", file_name, key);
        return file_values[place];
    endfunction

    task automatic read_delays(input string path);
        int    fd;
        int    words;
        int    code;
        string line;
        string name;
        string first;
        string second;
        string third;
        string extra;

        file_name = path;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "delays %s: can't open the file", path);

        file_line = 0;
        while ($fgets(line, fd) > 0) begin
            file_line++;
            line = line.substr(0, comment_at(line) - 1);
            words = $sscanf(line, "%s %s %s %s %s", name, first, second, third, extra);
            if (words <= 0)
                continue;
            if (name == "dac_offset") begin
                expect_words(words, 2, name);
                store("dac_offset", first);
            end else if (name == "set") begin
                expect_words(words, 2, name);
                code = index_of(first, 32);
                if (code < 0)
                    garbled($sformatf("'%s' is not a trim code", first));
                if (set_count == 2)
                    garbled("more than two sets");
                if (set_count == 1 && set_code[0] == code)
                    garbled($sformatf("set %0d is given twice", code));
                set_code[set_count] = code;
                set_count++;
            end else if (name == "stage_rise" || name == "stage_fall") begin
                expect_words(words, 3, name);
                indexed(name, first, 8, second, 1);
            end else if (name == "release") begin
                expect_words(words, 3, name);
                indexed(name, first, 3, second, 1);
            end else if (name == "first_conv") begin
                expect_words(words, 3, name);
                indexed(name, first, 3, second, 1);
            end else if (name == "launch") begin
                expect_words(words, 4, name);
                if (index_of(second, 2) < 0)
                    garbled($sformatf("launch has no stage '%s'", second));
                indexed({name, " ", second}, first, 3, third, 1);
            end else if (name == "conv_p" || name == "conv_n") begin
                expect_words(words, 3, name);
                indexed(name, first, 4, second, 1);
            end else if (name == "start_path" || name == "arm_path") begin
                expect_words(words, 3, name);
                indexed(name, first, 3, second, 0);
            end else if (name == "end_path") begin
                expect_words(words, 4, name);
                if (second != "p" && second != "n")
                    garbled($sformatf("end_path polarity '%s' is neither p nor n", second));
                indexed({name, " ", second}, first, 4, third, 0);
            end else if (name == "stop_path") begin
                expect_words(words, 2, name);
                store("stop_path", first);
            end else
                garbled($sformatf("unknown entry '%s'", name));
        end
        $fclose(fd);

        if (set_count == 0)
            $fatal(1, "delays %s: no set", path);
        dac_offset = entry("dac_offset");

        // edge path, the same at every trim
        for (int s = 0; s < 3; s++) begin
            start_path[s] = entry($sformatf("start_path %0d", s));
            arm_path[s]   = entry($sformatf("arm_path %0d", s));
        end
        for (int k = 0; k < 4; k++) begin
            end_path_p[k] = entry($sformatf("end_path p %0d", k));
            end_path_n[k] = entry($sformatf("end_path n %0d", k));
        end
        stop_path = entry("stop_path");

        // HOLD rises stop_path after the end edge, which is end_path before armed falls
        for (int k = 0; k < 4; k++)
            if (stop_path < end_path_p[k] || stop_path < end_path_n[k])
                $fatal(1, "delays %s: stop_path %.3f ps is shorter than end_path of tap %0d", path, stop_path, k);

        // every ring entry of every set, before any run
        for (int set = 0; set < set_count; set++) begin
            for (int k = 0; k < 8; k++) begin
                void'(entry($sformatf("set %0d stage_rise %0d", set_code[set], k)));
                void'(entry($sformatf("set %0d stage_fall %0d", set_code[set], k)));
            end
            for (int s = 0; s < 3; s++) begin
                void'(entry($sformatf("set %0d release %0d", set_code[set], s)));
                void'(entry($sformatf("set %0d first_conv %0d", set_code[set], s)));
                void'(entry($sformatf("set %0d launch 0 %0d", set_code[set], s)));
                void'(entry($sformatf("set %0d launch 1 %0d", set_code[set], s)));
            end
            for (int k = 0; k < 4; k++) begin
                void'(entry($sformatf("set %0d conv_p %0d", set_code[set], k)));
                void'(entry($sformatf("set %0d conv_n %0d", set_code[set], k)));
            end
        end
    endtask

    // tail current is I_unit * (dac_offset + TRIM), so every ring delay is a + b / (dac_offset + TRIM)
    function automatic real at_trim(input string name, input int index);
        real first;
        real second;
        real load;
        real load_first;
        real load_second;
        real weight;
        first = entry($sformatf("set %0d %s %0d", set_code[0], name, index));
        if (set_count == 1)
            return first;
        second      = entry($sformatf("set %0d %s %0d", set_code[1], name, index));
        load        = 1.0 / (dac_offset + TRIM);
        load_first  = 1.0 / (dac_offset + set_code[0]);
        load_second = 1.0 / (dac_offset + set_code[1]);
        weight      = (load - load_first) / (load_second - load_first);
        return first * (1.0 - weight) + second * weight;
    endfunction

    function automatic real positive(input real value, input string name, input int index);
        if (!(value > 0.0))
            $fatal(1, "delays %s: %s %0d is %.3f ps at TRIM %0d", file_name, name, index, value, TRIM);
        return value;
    endfunction

    task automatic apply_trim;
        for (int k = 0; k < 8; k++) begin
            stage_rise[k] = positive(at_trim("stage_rise", k), "stage_rise", k);
            stage_fall[k] = positive(at_trim("stage_fall", k), "stage_fall", k);
        end
        for (int s = 0; s < 3; s++) begin
            release_delay[s] = at_trim("release", s);
            first_conv[s]    = positive(at_trim("first_conv", s), "first_conv", s);
            launch[s][0]     = positive(at_trim("launch 0", s), "launch 0", s);
            launch[s][1]     = positive(at_trim("launch 1", s), "launch 1", s);
            void'(positive(arm_path[s] + release_delay[s], "arm_path plus release", s));
        end
        for (int k = 0; k < 4; k++) begin
            conv_p[k] = positive(at_trim("conv_p", k), "conv_p", k);
            conv_n[k] = positive(at_trim("conv_n", k), "conv_n", k);
        end
        work_out_laps;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("delays=%s", path))
            $fatal(1, "dalpwm_model: no +delays=FILE");
        read_delays(path);
        loaded = 1'b1;
    end

    always @(TRIM or loaded)
        if (loaded) begin
            ready = !$isunknown(TRIM);
            if (ready)
                apply_trim;
        end

    // control
    logic       armed;
    logic [3:0] TAPP;
    wire  [3:0] TAPN;
    logic [2:0] ssel;
    logic [2:0] esel;
    logic       match;
    logic [2:0] hsel;
    logic       code_nz;

    dalpwm_control control (
        .CLKIN       (CLKIN),
        .RESETB      (RESETB),
        .CODE        (CODE),
        .START_FORCE (START_FORCE),
        .START_SEL   (START_SEL),
        .armed       (armed),
        .TAPP        (TAPP),
        .TAPN        (TAPN),
        .ssel        (ssel),
        .esel        (esel),
        .match       (match),
        .hsel        (hsel),
        .code_nz     (code_nz)
    );

    // Released at stage 2s, the ring carries one wavefront and repeats after a lap of sixteen
    // stage events, so one lap is worked out stage by stage at each trim. p[k] is high while
    // OUTP of stage k is above OUTN. Each stage takes its input's new value after its own rise
    // or fall delay, and stage 0 takes stage 7 crossed. Tap k reads stage 2k + 1.
    real  lap_length [3];
    real  launch_shift [3];
    real  start_shift [3];
    real  edge_offset [3][4][2];
    logic edge_value [3][4][2];
    int   held_start;

    task automatic work_out_laps;
        logic [7:0] p;
        logic       value;
        real        elapsed;
        int         k;
        for (int start = 0; start < 3; start++) begin
            p       = 8'((1 << (2 * start)) - 1);
            elapsed = 0.0;
            k       = 2 * start;
            value   = 1'b1;
            launch_shift[start] = 0.0;
            start_shift[start]  = 0.0;
            for (int stage_event = 0; stage_event < 16; stage_event++) begin
                if (stage_event > 0) begin
                    k       = (k + 1) % 8;
                    value   = (k == 0) ? !p[7] : p[k - 1];
                    // the two stages after the released one switch faster on their first edge
                    if (stage_event <= 2) begin
                        elapsed += launch[start][stage_event - 1];
                        launch_shift[start] += launch[start][stage_event - 1] - stage_rise[k];
                        // the start tap's first edge, on stage 2s + 1, comes before the second launch
                        if (stage_event == 2)
                            start_shift[start] = launch[start][1] - stage_rise[k];
                    end else
                        elapsed += value ? stage_rise[k] : stage_fall[k];
                end
                p[k] = value;
                if (k % 2 == 1) begin
                    edge_offset[start][k / 2][stage_event / 8] = elapsed;
                    edge_value[start][k / 2][stage_event / 8]  = value;
                end
            end
            k = (k + 1) % 8;
            lap_length[start] = elapsed - launch_shift[start] + stage_rise[k];
        end
    endtask

    // A run drives the start tap's first edge and every edge of the end tap, and leaves the
    // other taps at the held pattern. The edge muxes and counters read no other tap while
    // armed, and tap events are most of the cost of a sweep in Icarus.
    // timed from armed, because the release delay can be a little below zero
    always @(posedge armed) begin : running
            int   start;
            int   tap;
            int   tap_edge;
            real  elapsed;
            real  next;
            logic value;
            if (!ready)
                $fatal(1, "dalpwm_model: the ring is released with TRIM %b", TRIM);
            start = held_start;
            tap   = esel[1:0];
            #(arm_path[start] + release_delay[start]);
            // the released stage starts near its crossing, so its converter answers sooner than in the run
            TAPP[start] <= #(first_conv[start]) 1'b1;

            elapsed  = 0.0;
            tap_edge = (tap == start) ? 1 : 0;
            forever begin
                // on the 1 fs grid, so that rounding of each wait does not add up over a pulse
                next = edge_offset[start][tap][tap_edge % 2] + (tap_edge / 2) * lap_length[start];
                // the start tap's own first edge came before the second launch
                if (tap == start && tap_edge % 2 == 0)
                    next += start_shift[start];
                next = real'(longint'(1000.0 * next)) / 1000.0;
                #(next - elapsed);
                elapsed = next;
                value   = edge_value[start][tap][tap_edge % 2];
                TAPP[tap] <= #(value ? conv_p[tap] : conv_n[tap]) value;
                tap_edge++;
            end
        end

    // stop, which drops the pending ring event and sets the held pattern
    real settle;

    always @(HOLD)
        if (HOLD != 3'b000 && !$isunknown(HOLD)) begin
            disable running;
            held_start = HOLD[0] ? 0 : HOLD[1] ? 1 : 2;

            // a converter edge that the run scheduled before the stop may still be on its way, so
            // the held pattern lands after the slowest converter delay
            settle = 1.0;
            for (int tap = 0; tap < 4; tap++)
                settle = (conv_p[tap] > settle) ? conv_p[tap] : (conv_n[tap] > settle) ? conv_n[tap] : settle;
            for (int tap = 0; tap < 4; tap++)
                TAPP[tap] <= #(settle + 1.0) (tap < held_start);
        end

    // converters, whose TAPN falls as TAPP rises and rises as TAPP falls
    assign TAPN = ~TAPP;

    // edge muxes; the start path is lumped ahead of its flop, whose D is static, and delays each
    // start tap before the select, so that a select change and a tap edge closer together than
    // two taps' paths differ can't land in the wrong order and leave the clock at the wrong level
    wire  end_mux = esel[2] ? TAPN[esel[1:0]] : TAPP[esel[1:0]];
    logic [2:0] tapp_late;
    logic [2:0] tapn_late;

    for (genvar s = 0; s < 3; s++) begin : start_paths
        always @(TAPP[s])
            tapp_late[s] <= #(start_path[s]) TAPP[s];
        always @(TAPN[s])
            tapn_late[s] <= #(start_path[s]) TAPN[s];
    end

    wire start_clock = ssel[2] ? tapn_late[ssel[1:0]] : tapp_late[ssel[1:0]];

    // pulse flops
    logic start_q;
    logic end_hit;
    logic end_q = 1'b0;
    real  stop_delay;

    always @(posedge start_clock or negedge armed)
        if (!armed)
            start_q <= 1'b0;
        else
            start_q <= code_nz;

    // The end flop samples the match at the mux input edge and its answer reaches PWM a whole
    // end path later. Lumped ahead of the flop, an end path of about 1 ns sampled the match
    // after the other polarity's edge of the first half lap had already raised it. A hit holds
    // until armed falls, because the end path can outlast a ring period, while in the circuit
    // armed clears the flop well before its clock's next edge.
    always @(posedge end_mux or negedge armed)
        if (!armed)
            end_hit <= 1'b0;
        else if (!end_hit) begin
            if (match)
                stop_delay = stop_path - (esel[2] ? end_path_n[esel[1:0]] : end_path_p[esel[1:0]]);
            end_hit <= match;
        end

    always @(posedge end_hit) begin : end_answer
        #(esel[2] ? end_path_n[esel[1:0]] : end_path_p[esel[1:0]]);
        end_q = 1'b1;
    end

    // a reset inside the end path drops the answer on its way
    always @(negedge end_hit) begin
        disable end_answer;
        end_q = 1'b0;
    end

    // armed until the end edge
    wire armed_reset_b = RESETB && !end_q;

    always @(posedge CLKIN or negedge armed_reset_b)
        if (!armed_reset_b)
            armed <= 1'b0;
        else
            armed <= 1'b1;

    assign PWM = start_q && !end_q && armed;

    // hold drivers
    always @(posedge armed) begin
        #(arm_path[held_start]);
        HOLD = hsel & {3{!armed}};
    end

    always @(negedge armed or hsel)
        if (!armed) begin
            #(RESETB ? stop_delay : 0.0);
            HOLD = hsel & {3{!armed}};
        end

endmodule
