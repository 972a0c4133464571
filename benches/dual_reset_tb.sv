`timescale 1ns / 1ps

module dual_reset_tb;

    localparam real PERIOD = 200.0;
    localparam int WINDOW = 1024;

    logic               clk = 1'b0;
    logic               rst_n;
    real                i_a = 5e-6;
    real                i_b = 2e-6;
    logic               swap_en = 1'b1;
    logic        [1:0]  window = 2'd0;
    wire                decision_a;
    wire                decision_b;
    wire                fire_a;
    wire                fire_b;
    wire                swap;
    wire         [16:0] count_a;
    wire         [16:0] count_b;
    wire  signed [17:0] diff;
    wire                valid;
    wire                overrange_a;
    wire                overrange_b;
    real                out_a;
    real                out_b;
    real                sum_a;
    real                sum_b;

    always #(PERIOD / 2) clk = ~clk;

    lakelight_dual_model model (
        .clk, .fire_a, .fire_b, .swap, .i_a, .i_b, .decision_a, .decision_b,
        .out_a, .out_b, .sum_a, .sum_b
    );

    lakelight_dual_controller controller (
        .clk, .rst_n, .decision_a, .decision_b, .swap_en, .window, .fire_a, .fire_b, .swap,
        .count_a, .count_b, .diff, .valid, .overrange_a, .overrange_b
    );

    int checkpoints = 0;
    int unknown_outputs = 0;

    task automatic checkpoint(input string where);
        int unknown;
        unknown = $isunknown(fire_a) + $isunknown(fire_b) + $isunknown(swap) + $isunknown(valid)
                  + $isunknown(overrange_a) + $isunknown(overrange_b);
        for (int bit_index = 0; bit_index < 17; bit_index++)
            unknown += $isunknown(count_a[bit_index]) + $isunknown(count_b[bit_index]);
        for (int bit_index = 0; bit_index < 18; bit_index++)
            unknown += $isunknown(diff[bit_index]);
        checkpoints++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown at %.3f ns, %s: fire %b %b, swap %b, count %b %b, diff %b, valid %b, overrange %b %b",
                     $realtime, where, fire_a, fire_b, swap, count_a, count_b, diff, valid, overrange_a,
                     overrange_b);
    endtask

    `include "reset_sequence.svh"

    initial begin
        reset_cases();

        // through the first swap and the first valid strobe, when the pair is loaded
        for (int cycle = 0; cycle < 3 * WINDOW + 40 && swap !== 1'b1; cycle++)
            @(posedge clk);
        #1;
        checkpoint("first swap after the last release");
        for (int cycle = 0; cycle < 3 * WINDOW + 40 && valid !== 1'b1; cycle++)
            @(posedge clk);
        #1;
        checkpoint("first valid strobe after the last release");
        run_for(10, "after the strobe");

        $display("checkpoints = %0d", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
