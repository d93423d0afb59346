`timescale 1ns / 1ps

module sendal_taps_ctrl_tb;

    // TIMING
    localparam real PERIOD = 1.0e9 / 24.576e6;   // ns
    localparam real LAUNCH = 1.0;                 // DIN after the falling edge, ns
    localparam real ASYNC = 5.0;                  // EN and RANGE after the rising edge, ns
    localparam real SETTLE = 5.0;                 // outputs after EN falls with CLK stopped, ns

    // CONTROL TABLE
    localparam int EN_EDGES = 2;          // falling edges from EN to BIAS_EN
    localparam int RANGE_EDGES = 3;       // two synchronising flops, then the switch or the mute
    localparam int START_CLOCKS = 256;
    localparam int SWITCH_CLOCKS = 64;
    localparam int RANGE_CLOCKS = 128;

    // OUTPUT THROUGH THE MODEL
    localparam real HALF_SCALE_A = 0.64;          // V, all-ones in range A
    localparam real HALF_SCALE_B = 0.16;
    localparam real FOLLOW = 0.02;                // of half scale, after 150 clocks of one level
    localparam real MID_AT_SWITCH = 0.032;        // V, from a clock before the range switch to 6 after
    localparam real MID_SETTLED = 0.0064;         // V, at the end of a mute
    localparam real OFF_LEVEL = 1.0e-6;           // V, with the bias off

    localparam int MAX_EDGES = 4096;

    logic CLK = 1'b0;
    logic DIN = 1'b0;
    logic EN;                       // unknown until the bench drives it low
    logic RANGE = 1'b0;
    wire  D1, BIAS_EN, RANGE_B;
    real  v_out, v_mean;

    sendal_taps_ctrl dut (
        .CLK(CLK), .DIN(DIN), .EN(EN), .RANGE(RANGE),
        .D1(D1), .BIAS_EN(BIAS_EN), .RANGE_B(RANGE_B)
    );

    sendal_taps_model model (
        .clk(CLK), .d(D1), .bias_en(BIAS_EN), .range_b(RANGE_B),
        .i_test(0.0), .v_out(v_out), .v_mean(v_mean)
    );

    // RECORD
    // Entry n holds what stage 1 takes at the rising edge after falling edge n.
    logic d1_at [MAX_EDGES];
    logic din_at [MAX_EDGES];
    logic bias_at [MAX_EDGES];
    logic range_b_at [MAX_EDGES];
    real  v_at [MAX_EDGES];          // model output at falling edge n
    int   edges = 0;

    // STIMULUS STATE
    typedef enum {RANDOM, ONES, ZEROS} din_kind_t;
    din_kind_t din_kind = RANDOM;
    logic [31:0] lfsr = 32'hace1_2462;
    logic en_next = 1'b0;
    logic range_next = 1'b0;

    // FAILURES
    string failed_names [$];
    int    failed_counts [$];

    task automatic miss(input string name);
        for (int k = 0; k < failed_names.size(); k++)
            if (failed_names[k] == name) begin
                failed_counts[k]++;
                return;
            end
        failed_names.push_back(name);
        failed_counts.push_back(1);
    endtask

    task automatic expect_true(input string name, input bit ok);
        if (!ok)
            miss(name);
    endtask

    function automatic logic next_din();
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        case (din_kind)
            ONES:    return 1'b1;
            ZEROS:   return 1'b0;
            default: return lfsr[0];
        endcase
    endfunction

    // CLOCK
    // Each clock runs from one falling edge to the next: DIN launch, rising edge with its
    // sample, EN and RANGE changes, falling edge.
    task automatic run(input int clocks);
        repeat (clocks) begin
            #(LAUNCH) DIN = next_din();
            #(PERIOD / 2 - LAUNCH) CLK = 1'b1;
            d1_at[edges] = D1;
            din_at[edges] = DIN;
            bias_at[edges] = BIAS_EN;
            range_b_at[edges] = RANGE_B;
            #(ASYNC);
            EN = en_next;
            RANGE = range_next;
            #(PERIOD / 2 - ASYNC) CLK = 1'b0;
            edges++;
            v_at[edges] = v_out;
        end
    endtask

    // CHECKS OVER THE RECORD
    task automatic expect_level(input string name, input int first, input int last,
                                input logic d1, input logic bias, input logic range_b);
        for (int n = first; n <= last; n++)
            expect_true(name, d1_at[n] === d1 && bias_at[n] === bias && range_b_at[n] === range_b);
    endtask

    task automatic expect_bias(input string name, input int first, input int last, input logic bias);
        for (int n = first; n <= last; n++)
            expect_true(name, bias_at[n] === bias);
    endtask

    task automatic expect_range_b(input string name, input int first, input int last, input logic range_b);
        for (int n = first; n <= last; n++)
            expect_true(name, range_b_at[n] === range_b);
    endtask

    task automatic expect_idle(input string name, input int first, input int last);
        expect_true(name, d1_at[first] === 1'b0 || d1_at[first] === 1'b1);
        for (int n = first + 1; n <= last; n++)
            expect_true(name, d1_at[n] === !d1_at[n - 1]);
    endtask

    task automatic expect_idle_from_zero(input string name, input int first, input int last);
        for (int n = first; n <= last; n++)
            expect_true(name, d1_at[n] === ((n - first) % 2 == 1));
    endtask

    task automatic expect_follows(input string name, input int first, input int last);
        for (int n = first; n <= last; n++)
            expect_true(name, d1_at[n] === din_at[n] && d1_at[n] !== 1'bx);
    endtask

    task automatic expect_near(input string name, input int first, input int last,
                               input real level, input real tolerance);
        for (int n = first; n <= last; n++)
            expect_true(name, v_at[n] >= level - tolerance && v_at[n] <= level + tolerance);
    endtask

    // SCENARIOS
    task automatic change_range(input logic level);
        range_next = level;
    endtask

    // RANGE changes between edges, so its first synchronising flop takes it at edge + 1.
    task automatic range_change_in_play(input string direction, input logic level,
                                        input real new_scale, input real held_level);
        int change, mute, switch_edge, play;
        change = edges;
        change_range(level);
        run(RANGE_EDGES + RANGE_CLOCKS + 150);
        mute = change + RANGE_EDGES;
        switch_edge = mute + SWITCH_CLOCKS;
        play = mute + RANGE_CLOCKS;

        expect_follows({"range_", direction, "_din_until_synchronised"}, change, mute - 1);
        expect_idle({"range_", direction, "_idle"}, mute, play - 1);
        expect_range_b({"range_", direction, "_switch_held"}, change, switch_edge - 1, !level);
        expect_range_b({"range_", direction, "_switch_after_64"}, switch_edge, edges - 1, level);
        expect_follows({"range_", direction, "_play_after_128"}, play, edges - 1);
        expect_bias({"range_", direction, "_bias_on"}, change, edges - 1, 1'b1);

        expect_near({"range_", direction, "_model_mid_at_switch"}, switch_edge - 1, switch_edge + 6,
                    0.0, MID_AT_SWITCH);
        expect_near({"range_", direction, "_model_mid_at_play"}, play, play, 0.0, MID_SETTLED);
        expect_near({"range_", direction, "_model_new_scale"}, edges, edges,
                    held_level * new_scale, FOLLOW * new_scale);
    endtask

    task automatic start_up(input string name, input logic range_level);
        int start, bias_on, play;
        start = edges;
        run(START_CLOCKS + 40);
        bias_on = start + EN_EDGES;
        play = bias_on + START_CLOCKS;

        expect_bias({name, "_bias_after_2"}, start, bias_on - 1, 1'b0);
        expect_bias({name, "_bias_after_2"}, bias_on, edges - 1, 1'b1);
        expect_true({name, "_d1_low_before_bias"}, d1_at[bias_on - 1] === 1'b0);
        expect_idle_from_zero({name, "_idle_256_from_zero"}, bias_on, play - 1);
        expect_follows({name, "_play_after_256"}, play, edges - 1);
        expect_range_b({name, "_range_synchronised"}, start, start + RANGE_EDGES - 1, 1'b0);
        expect_range_b({name, "_range_synchronised"}, start + RANGE_EDGES, edges - 1, range_level);
        expect_near({name, "_model_mid"}, play - 6, play - 1, 0.0, MID_SETTLED);
    endtask

    initial begin
        int start, change;

        // OFF
        #(LAUNCH) EN = 1'b0;
        range_next = 1'b1;
        en_next = 1'b0;
        RANGE = 1'b1;
        run(40);
        expect_level("off_outputs", 0, edges - 1, 1'b0, 1'b0, 1'b0);
        expect_near("off_model_zero", 1, edges, 0.0, OFF_LEVEL);

        // START
        // RANGE moves three times during the count, twice in its second half.
        start = edges;
        en_next = 1'b1;
        run(100);
        change_range(1'b0);
        change = edges;
        run(70);
        expect_range_b("start_range_follows", change, change + RANGE_EDGES - 1, 1'b1);
        expect_range_b("start_range_follows", change + RANGE_EDGES, edges - 1, 1'b0);
        change_range(1'b1);
        change = edges;
        run(60);
        expect_range_b("start_range_follows", change, change + RANGE_EDGES - 1, 1'b0);
        expect_range_b("start_range_follows", change + RANGE_EDGES, edges - 1, 1'b1);
        change_range(1'b0);
        change = edges;
        run(START_CLOCKS + 40 - 230);
        expect_range_b("start_range_follows", change, change + RANGE_EDGES - 1, 1'b1);
        expect_range_b("start_range_follows", change + RANGE_EDGES, edges - 1, 1'b0);
        expect_bias("start_bias_after_2", start, start + EN_EDGES - 1, 1'b0);
        expect_bias("start_bias_after_2", start + EN_EDGES, edges - 1, 1'b1);
        expect_true("start_d1_low_before_bias", d1_at[start + EN_EDGES - 1] === 1'b0);
        expect_idle_from_zero("start_idle_256_from_zero", start + EN_EDGES, start + EN_EDGES + START_CLOCKS - 1);
        expect_follows("start_play_after_256", start + EN_EDGES + START_CLOCKS, edges - 1);
        expect_range_b("start_range_synchronised", start, start + RANGE_EDGES - 1, 1'b0);
        expect_range_b("start_range_synchronised", start + RANGE_EDGES, start + 99, 1'b1);
        expect_near("start_model_mid", start + EN_EDGES + START_CLOCKS - 6,
                    start + EN_EDGES + START_CLOCKS - 1, 0.0, MID_SETTLED);

        // PLAY
        start = edges;
        run(300);
        expect_follows("play_follows_din", start, edges - 1);
        expect_range_b("play_range_held", start, edges - 1, 1'b0);
        expect_bias("play_bias_on", start, edges - 1, 1'b1);
        din_kind = ONES;
        run(150);
        expect_near("play_model_ones_a", edges, edges, HALF_SCALE_A, FOLLOW * HALF_SCALE_A);

        // RANGE CHANGES
        range_change_in_play("a_to_b", 1'b1, HALF_SCALE_B, 1.0);
        din_kind = ZEROS;
        run(150);
        expect_near("play_model_zeros_b", edges, edges, -HALF_SCALE_B, FOLLOW * HALF_SCALE_B);
        range_change_in_play("b_to_a", 1'b0, HALF_SCALE_A, -1.0);
        din_kind = RANDOM;
        start = edges;
        run(100);
        expect_follows("play_follows_din", start, edges - 1);

        // EN FALLS WITH CLK STOPPED LOW
        din_kind = ONES;
        range_change_in_play("a_to_b", 1'b1, HALF_SCALE_B, 1.0);
        expect_true("en_fall_clock_low_set_up", D1 === 1'b1 && BIAS_EN === 1'b1 && RANGE_B === 1'b1);
        #(10.0) EN = 1'b0;
        en_next = 1'b0;
        #(SETTLE);
        expect_true("en_fall_clock_low_off_at_once", D1 === 1'b0 && BIAS_EN === 1'b0 && RANGE_B === 1'b0);
        #(1000.0);
        expect_true("en_fall_clock_low_off_at_once", D1 === 1'b0 && BIAS_EN === 1'b0 && RANGE_B === 1'b0);

        // RESTART
        // EN rises with CLK stopped, so nothing moves until the clock runs.
        EN = 1'b1;
        en_next = 1'b1;
        #(1000.0);
        expect_true("restart_waits_for_clock", D1 === 1'b0 && BIAS_EN === 1'b0 && RANGE_B === 1'b0);
        start_up("restart", 1'b1);

        // EN FALLS WITH CLK STOPPED HIGH
        #(LAUNCH) DIN = 1'b1;
        #(PERIOD / 2 - LAUNCH) CLK = 1'b1;
        expect_true("en_fall_clock_high_set_up", D1 === 1'b1 && BIAS_EN === 1'b1 && RANGE_B === 1'b1);
        #(10.0) EN = 1'b0;
        en_next = 1'b0;
        #(SETTLE);
        expect_true("en_fall_clock_high_off_at_once", D1 === 1'b0 && BIAS_EN === 1'b0 && RANGE_B === 1'b0);
        #(PERIOD / 2 - 10.0 - SETTLE) CLK = 1'b0;
        edges++;

        // OFF AGAIN
        start = edges;
        run(40);
        expect_level("off_outputs", start, edges - 1, 1'b0, 1'b0, 1'b0);
        expect_near("off_model_zero", start + 2, edges, 0.0, OFF_LEVEL);

        // REPORT
        for (int k = 0; k < failed_names.size(); k++)
            $display("failed: %s (%0d misses)", failed_names[k], failed_counts[k]);
        $display("clocks = %0d", edges);
        $display("failures = %0d", failed_names.size());
        $finish;
    end

endmodule
