module lakelight_controller #(
    parameter int WINDOW_BITS = 16,
    parameter int RUN_LIMIT = 16
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   decision,
    output logic                   fire,
    output logic [WINDOW_BITS-1:0] count,
    output logic                   valid,
    output logic                   overrange
);

    // reset release in step with the falling edge
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // window timer
    logic [WINDOW_BITS-1:0] cycle;
    logic                   window_end;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) cycle <= '0;
        else        cycle <= cycle + 1'b1;
    end

    assign window_end = &cycle;

    lakelight_channel #(
        .COUNT_BITS(WINDOW_BITS),
        .RUN_LIMIT(RUN_LIMIT)
    ) channel (
        .clk, .run_n, .decision, .window_end, .fire, .count, .valid, .overrange
    );

endmodule
