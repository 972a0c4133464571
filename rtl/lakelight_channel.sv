module lakelight_channel #(
    parameter int COUNT_BITS = 16,
    parameter int RUN_LIMIT = 16
) (
    input  logic                  clk,
    input  logic                  run_n,
    input  logic                  decision,
    input  logic                  window_end,
    output logic                  fire,
    output logic [COUNT_BITS-1:0] count,
    output logic                  valid,
    output logic                  overrange
);

    localparam int RUN_BITS = $clog2(RUN_LIMIT + 2);

    // decision flop
    logic decision_q;
    logic decision_count;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) decision_q <= 1'b0;
        else        decision_q <= decision;
    end

    // The flop drives fire and the counter through separate kit buffers, so the
    // load on the fire path does not depend on where the counter is placed.
    sky130_fd_sc_hd__buf_2 fire_buffer  (.A(decision_q), .X(fire));
    sky130_fd_sc_hd__buf_2 count_buffer (.A(decision_q), .X(decision_count));

    // packet count
    logic [COUNT_BITS-1:0] fires;
    logic [COUNT_BITS-1:0] fires_next;
    logic                  saturated;

    assign fires_next = (decision_count && !(&fires)) ? fires + 1'b1 : fires;
    assign saturated  = &fires_next;

    // run of fire cycles, counted across windows
    logic [RUN_BITS-1:0] run;
    logic [RUN_BITS-1:0] run_next;
    logic                long_run;
    logic                long_run_next;

    assign run_next      = !decision_count ? '0 : (run > RUN_LIMIT ? run : run + 1'b1);
    assign long_run_next = long_run || (run_next > RUN_LIMIT);

    // the first window after reset still repays the charge drawn while the loop was held
    logic primed;

    // A run still open at a window's end counts against that window too, so its count, valid
    // and overrange wait until the run ends or passes the limit, at most RUN_LIMIT + 1 cycles.
    logic                  held;
    logic [COUNT_BITS-1:0] held_count;
    logic                  flagged;
    logic                  run_open;

    assign flagged  = long_run_next || saturated;
    assign run_open = decision_count && !flagged;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            fires      <= '0;
            run        <= '0;
            long_run   <= 1'b0;
            primed     <= 1'b0;
            held       <= 1'b0;
            held_count <= '0;
            count      <= '0;
            valid      <= 1'b0;
            overrange  <= 1'b0;
        end else begin
            run   <= run_next;
            valid <= 1'b0;

            if (held && (!decision_count || run_next > RUN_LIMIT)) begin
                held      <= 1'b0;
                count     <= held_count;
                valid     <= 1'b1;
                overrange <= decision_count;
            end

            if (window_end) begin
                fires    <= '0;
                long_run <= 1'b0;
                primed   <= 1'b1;
                if (primed && run_open) begin
                    held       <= 1'b1;
                    held_count <= fires_next;
                end else if (primed) begin
                    count     <= fires_next;
                    valid     <= 1'b1;
                    overrange <= flagged;
                end
            end else begin
                fires    <= fires_next;
                long_run <= long_run_next;
            end
        end
    end

endmodule
