module lakelight_dual_controller #(
    parameter int RUN_LIMIT = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               decision_a,
    input  logic               decision_b,
    input  logic               swap_en,
    input  logic [1:0]         window,
    output logic               fire_a,
    output logic               fire_b,
    output logic               swap,
    output logic [16:0]        count_a,
    output logic [16:0]        count_b,
    output logic signed [17:0] diff,
    output logic               valid,
    output logic               overrange_a,
    output logic               overrange_b
);

    localparam int COUNT_BITS = 16;
    localparam int SUM_BITS = COUNT_BITS + 1;

    typedef enum logic [1:0] {
        RESTART,
        FIRST,
        SECOND
    } phase_t;

    // reset release in step with the falling edge
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // mode requests, registered so that the swap flop and the window logic read the same value
    logic [1:0] window_request;
    logic       swap_request;

    always_ff @(negedge clk) begin
        window_request <= window;
        swap_request   <= swap_en;
    end

    // mode in force, taken in reset and at a pair boundary only
    logic [1:0] window_mode;
    logic       swap_mode;
    logic       mode_change;
    logic       boundary;
    phase_t     phase;

    assign mode_change = window_request != window_mode || swap_request != swap_mode;

    always_ff @(negedge clk) begin
        if (!run_n || boundary) begin
            window_mode <= window_request;
            swap_mode   <= swap_request;
        end
    end

    // window timer
    logic [COUNT_BITS-1:0] cycle;
    logic [COUNT_BITS-1:0] last_cycle;
    logic                  window_end;

    always_comb begin
        case (window_mode)
            2'd0:    last_cycle = 16'h03ff;
            2'd1:    last_cycle = 16'h0fff;
            2'd2:    last_cycle = 16'h3fff;
            default: last_cycle = 16'hffff;
        endcase
    end

    assign window_end = cycle == last_cycle;
    assign boundary   = window_end && phase != FIRST;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n)          cycle <= '0;
        else if (window_end) cycle <= '0;
        else                 cycle <= cycle + 1'b1;
    end

    // the window after reset or after a mode change belongs to no pair
    phase_t closed_phase;
    logic   closed_crossed;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            phase          <= RESTART;
            closed_phase   <= RESTART;
            closed_crossed <= 1'b0;
        end else if (window_end) begin
            closed_phase   <= phase;
            closed_crossed <= swap_mode && phase == SECOND;
            if (phase == FIRST)   phase <= SECOND;
            else if (mode_change) phase <= RESTART;
            else                  phase <= FIRST;
        end
    end

    // The counters close a window at the falling edge, with the packets that moved before
    // the rising edge just ahead of it. swap therefore moves at that rising edge, in the
    // high half when no packet moves, so the charge after it goes to the next window.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)          swap <= 1'b0;
        else if (window_end) swap <= swap_mode && phase == FIRST;
    end

    // channels
    logic [COUNT_BITS-1:0] channel_count_a;
    logic [COUNT_BITS-1:0] channel_count_b;
    logic                  channel_valid_a;
    logic                  channel_valid_b;
    logic                  channel_overrange_a;
    logic                  channel_overrange_b;

    lakelight_channel #(
        .COUNT_BITS(COUNT_BITS),
        .RUN_LIMIT(RUN_LIMIT)
    ) channel_a (
        .clk, .run_n, .decision(decision_a), .window_end, .fire(fire_a),
        .count(channel_count_a), .valid(channel_valid_a), .overrange(channel_overrange_a)
    );

    lakelight_channel #(
        .COUNT_BITS(COUNT_BITS),
        .RUN_LIMIT(RUN_LIMIT)
    ) channel_b (
        .clk, .run_n, .decision(decision_b), .window_end, .fire(fire_b),
        .count(channel_count_b), .valid(channel_valid_b), .overrange(channel_overrange_b)
    );

    // reports of the closed window by photodiode (index 0 is A, 1 is B)
    logic [1:0]                 report;
    logic [1:0][COUNT_BITS-1:0] report_count;
    logic [1:0]                 report_overrange;

    always_comb begin
        if (closed_crossed) begin
            report           = {channel_valid_a, channel_valid_b};
            report_count     = {channel_count_a, channel_count_b};
            report_overrange = {channel_overrange_a, channel_overrange_b};
        end else begin
            report           = {channel_valid_b, channel_valid_a};
            report_count     = {channel_count_b, channel_count_a};
            report_overrange = {channel_overrange_b, channel_overrange_a};
        end
    end

    // pair sums
    logic [1:0][SUM_BITS-1:0] sum;
    logic [1:0][SUM_BITS-1:0] sum_next;
    logic [1:0]               flag;
    logic [1:0]               flag_next;
    logic [1:0]               done;
    logic [1:0]               ready;

    always_comb begin
        for (int index = 0; index < 2; index++) begin
            sum_next[index]  = sum[index];
            flag_next[index] = flag[index];
            if (report[index] && closed_phase == FIRST) begin
                sum_next[index]  = SUM_BITS'(report_count[index]);
                flag_next[index] = report_overrange[index];
            end else if (report[index] && closed_phase == SECOND) begin
                sum_next[index]  = sum[index] + report_count[index];
                flag_next[index] = flag[index] || report_overrange[index];
            end
        end
    end

    assign ready = done | (closed_phase == SECOND ? report : 2'b00);

    // outputs once both photodiodes have their second window
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            sum         <= '0;
            flag        <= '0;
            done        <= '0;
            count_a     <= '0;
            count_b     <= '0;
            diff        <= '0;
            valid       <= 1'b0;
            overrange_a <= 1'b0;
            overrange_b <= 1'b0;
        end else begin
            sum   <= sum_next;
            flag  <= flag_next;
            valid <= 1'b0;
            if (&ready) begin
                done        <= '0;
                count_a     <= sum_next[0];
                count_b     <= sum_next[1];
                diff        <= signed'({1'b0, sum_next[0]}) - signed'({1'b0, sum_next[1]});
                overrange_a <= flag_next[0];
                overrange_b <= flag_next[1];
                valid       <= 1'b1;
            end else begin
                done <= ready;
            end
        end
    end

endmodule
