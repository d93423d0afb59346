`timescale 1ns / 1ps

module sendal_taps_ctrl_reset_tb;

    localparam real SETTLE = 10.0;    // ns after EN falls

    // Three copies start from unknown flops and inputs. EN then falls while CLK stays low,
    // high or unknown, and DIN and RANGE stay unknown throughout.
    logic clock_level [3] = '{1'b0, 1'b1, 1'bx};
    logic EN;
    logic DIN;
    logic RANGE;
    wire  [2:0] D1, BIAS_EN, RANGE_B;

    for (genvar k = 0; k < 3; k++) begin : copy
        sendal_taps_ctrl dut (
            .CLK(clock_level[k]), .DIN(DIN), .EN(EN), .RANGE(RANGE),
            .D1(D1[k]), .BIAS_EN(BIAS_EN[k]), .RANGE_B(RANGE_B[k])
        );
    end

    initial begin
        int unknown;

        #(100.0);
        $display("unknown_before_reset = %0d", $countbits({D1, BIAS_EN, RANGE_B}, 1'bx, 1'bz));
        EN = 1'b0;
        #(SETTLE);

        unknown = 0;
        for (int k = 0; k < 3; k++) begin
            $display("clock %b: D1 %b BIAS_EN %b RANGE_B %b", clock_level[k], D1[k], BIAS_EN[k], RANGE_B[k]);
            unknown += $countbits({D1[k], BIAS_EN[k], RANGE_B[k]}, 1'bx, 1'bz);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
