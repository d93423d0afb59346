// Enable, range and mute control between the pins and the analog blocks of sendal-taps.
module sendal_taps_ctrl (
    input  logic CLK,
    input  logic DIN,       // launched on the falling CLK edge
    input  logic EN,        // low resets every flop at once
    input  logic RANGE,     // high selects range B
    output logic D1,        // stage 1 of the shift register
    output logic BIAS_EN,   // bias and OTA enable
    output logic RANGE_B    // range switch, high for range B
);

    // SYNCHRONISERS
    logic en_meta, en_sync;
    logic range_meta, range_sync;

    // STATE
    logic       start_done;     // the start count has ended since EN rose
    logic [7:0] count;          // 0 in play, 0 to 255 in start, 128 to 255 in a range count
    logic       range_held;

    logic       playing;
    logic       counting;
    logic       range_changed;
    logic [8:0] count_next;

    // A range count sets bit 7 of the idle count, so play is the start count ended with bit 7 clear.
    assign playing       = start_done && !count[7];
    assign counting      = en_sync && !playing;
    assign count_next    = {1'b0, count} + {8'd0, counting};
    assign range_changed = range_sync != range_held;

    // Every flop takes the falling CLK edge. DIN is launched on that edge and stage 1 takes D1
    // on the rising one, whereas a flop on the rising edge would race stage 1's clock, which
    // arrives up to 0.5 ns late, and could break its hold.
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            en_meta    <= 1'b0;
            en_sync    <= 1'b0;
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            start_done <= 1'b0;
            count      <= 8'd0;
            range_held <= 1'b0;
        end else begin
            // EN stands in for a constant 1 here, so synthesis needs no tie cell.
            en_meta    <= EN;
            en_sync    <= en_meta;
            range_meta <= RANGE;
            range_sync <= range_meta;

            // IDLE COUNT
            count <= count_next[7:0];
            if (playing && range_changed)
                count[7] <= 1'b1;
            if (count_next[8])
                start_done <= 1'b1;

            // RANGE SWITCH
            // Held in play. It follows RANGE during start, and in a range count it moves once
            // 64 of the 128 idle clocks have passed.
            if (!playing && (!start_done || count_next[6]))
                range_held <= range_sync;
        end
    end

    // OUTPUTS
    // Bit 0 of the idle count is the idle pattern, 0 on the first clock after BIAS_EN rises.
    assign D1      = playing ? DIN : count[0];
    assign BIAS_EN = en_sync;
    assign RANGE_B = range_held;

endmodule
