    localparam real PERIOD = 100000.0;

    // RESETB and TRIM settle this long before each CLKIN rise, while the ring is held
    localparam real PIN_LEAD = 6000.0;

    logic       CLKIN;
    logic       RESETB;
    logic [7:0] CODE;
    logic [4:0] TRIM;
    logic       START_FORCE;
    logic [1:0] START_SEL;
    wire        PWM;
    wire  [2:0] HOLD;

    dalpwm_model dut (
        .CLKIN       (CLKIN),
        .RESETB      (RESETB),
        .CODE        (CODE),
        .TRIM        (TRIM),
        .START_FORCE (START_FORCE),
        .START_SEL   (START_SEL),
        .PWM         (PWM),
        .HOLD        (HOLD)
    );

    // one record a period, times in ps from its CLKIN rise, -1 for none
    real clock_at [$];
    int  code_pins [$];
    bit  force_pins [$];
    int  select_pins [$];
    bit  after_reset [$];
    int  applied [$];
    int  trim_at [$];
    int  start_of [$];
    int  pulses [$];
    real rise_at [$];
    real fall_at [$];
    real reset_at [$];

    int now_period = -1;
    int pulse_period = -1;
    int trim_code;
    bit reset_seen = 1'b1;

    task automatic open_period;
        clock_at.push_back($realtime);
        code_pins.push_back(CODE);
        force_pins.push_back(START_FORCE);
        select_pins.push_back(START_SEL);
        after_reset.push_back(reset_seen);
        applied.push_back(reset_seen ? 0 : code_pins[now_period]);
        trim_at.push_back(TRIM);
        start_of.push_back(-1);
        pulses.push_back(0);
        rise_at.push_back(-1.0);
        fall_at.push_back(-1.0);
        reset_at.push_back(-1.0);
        now_period++;
        reset_seen = 1'b0;
    endtask

    task automatic run_period(input int code, input bit forced, input int select);
        CODE        = code;
        START_FORCE = forced;
        START_SEL   = select;
        #(PERIOD / 2 - PIN_LEAD);
        RESETB = 1'b1;
        TRIM   = trim_code;
        #(PIN_LEAD);
        CLKIN = 1'b1;
        open_period;
        #(PERIOD / 2);
        CLKIN = 1'b0;
    endtask

    // waits to the next rise, so the last record is complete
    task automatic settle;
        #(PERIOD / 2);
    endtask

    task automatic begin_reset;
        CLKIN       = 1'b0;
        CODE        = 8'd0;
        START_FORCE = 1'b0;
        START_SEL   = 2'd0;
        TRIM        = trim_code;
        #(1000.0);
        RESETB = 1'b0;
    endtask

    function automatic real width_of(input int period);
        return fall_at[period] - rise_at[period];
    endfunction

    // monitors
    always @(posedge PWM)
        if (now_period >= 0) begin
            pulses[now_period] = pulses[now_period] + 1;
            if (pulses[now_period] == 1)
                rise_at[now_period] = $realtime - clock_at[now_period];
            pulse_period = now_period;
        end

    always @(negedge PWM)
        if (pulse_period >= 0 && fall_at[pulse_period] < 0.0)
            fall_at[pulse_period] = $realtime - clock_at[pulse_period];

    logic [2:0] hold_before;
    always @(HOLD) begin
        if (HOLD == 3'b000 && now_period >= 0 && start_of[now_period] < 0)
            start_of[now_period] = hold_before[0] ? 0 : hold_before[1] ? 1 : hold_before[2] ? 2 : -1;
        hold_before = HOLD;
    end

    always @(negedge RESETB) begin
        reset_seen = 1'b1;
        if (now_period >= 0 && reset_at[now_period] < 0.0)
            reset_at[now_period] = $realtime - clock_at[now_period];
    end
