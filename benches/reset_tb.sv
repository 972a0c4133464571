`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 200.0;
    localparam int WINDOW = 65536;

    logic        clk = 1'b0;
    logic        rst_n;
    real         i_pd = 5e-6;
    wire         decision;
    wire         fire;
    wire  [15:0] count;
    wire         valid;
    wire         overrange;
    real         out;
    real         sum;

    always #(PERIOD / 2) clk = ~clk;

    lakelight_model model (
        .clk, .fire, .i_pd, .decision, .out, .sum
    );

    lakelight_controller controller (
        .clk, .rst_n, .decision, .fire, .count, .valid, .overrange
    );

    int checkpoints = 0;
    int unknown_outputs = 0;

    task automatic checkpoint(input string where);
        int unknown;
        unknown = $isunknown(fire) + $isunknown(valid) + $isunknown(overrange);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            unknown += $isunknown(count[bit_index]);
        checkpoints++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown at %.3f ns, %s: fire %b, count %b, valid %b, overrange %b",
                     $realtime, where, fire, count, valid, overrange);
    endtask

    `include "reset_sequence.svh"

    initial begin
        reset_cases();

        // through the first valid strobe, when count is loaded
        for (int cycle = 0; cycle < 2 * WINDOW + 8 && valid !== 1'b1; cycle++)
            @(posedge clk);
        #1;
        checkpoint("first valid strobe after the last release");
        run_for(10, "after the strobe");

        $display("checkpoints = %0d", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
