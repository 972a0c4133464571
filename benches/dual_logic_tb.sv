`timescale 1ns / 1ps

module dual_logic_tb;

    localparam real PERIOD = 200.0;
    localparam int FULL = 65535;
    localparam int RUN_LIMIT = 16;
    localparam int WINDOWS = 80;
    localparam longint CYCLE_BOUND = 700000;

    // channel B's packet 0.3% above channel A's and its comparator 2 mV off, so that swap
    // has a gain mismatch to cancel
    localparam real Q0_A = 2.57e-12;
    localparam real Q0_B = 2.57e-12 * 1.003;
    localparam real VOS_CMP_B = 2e-3;

    typedef enum {RESTART, FIRST, SECOND} phase_t;

    logic               clk = 1'b0;
    logic               rst_n;
    real                i_a = 0.0;
    real                i_b = 0.0;
    logic               swap_en = 1'b0;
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

    lakelight_dual_model #(
        .Q0_A(Q0_A), .Q0_B(Q0_B), .VOS_CMP_B(VOS_CMP_B)
    ) model (
        .clk, .fire_a, .fire_b, .swap, .i_a, .i_b, .decision_a, .decision_b,
        .out_a, .out_b, .sum_a, .sum_b
    );

    lakelight_dual_controller controller (
        .clk, .rst_n, .decision_a, .decision_b, .swap_en, .window, .fire_a, .fire_b, .swap,
        .count_a, .count_b, .diff, .valid, .overrange_a, .overrange_b
    );

    // results
    int checks = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit outputs_clear();
        return fire_a === 1'b0 && fire_b === 1'b0 && swap === 1'b0 && count_a === '0 && count_b === '0
               && diff === '0 && valid === 1'b0 && overrange_a === 1'b0 && overrange_b === 1'b0;
    endfunction

    // What each pair must show besides the recount, by the id of its first window. A
    // photodiode's count is held to the charge that it delivered only where plan_charge is set.
    string plan_label [WINDOWS];
    bit    plan_charge [WINDOWS][2];
    int    plan_overrange [WINDOWS][2];
    bit    plan_saturated [WINDOWS][2];
    int    plan_diff_most [WINDOWS];
    int    plan_diff_least [WINDOWS];
    bit    plan_judged [WINDOWS];

    initial begin
        for (int w = 0; w < WINDOWS; w++) begin
            plan_label[w] = "";
            plan_diff_most[w] = -1;
            plan_diff_least[w] = -1;
            plan_judged[w] = 1'b0;
            for (int p = 0; p < 2; p++) begin
                plan_charge[w][p] = 1'b0;
                plan_overrange[w][p] = -1;
                plan_saturated[w][p] = 1'b0;
            end
        end
    end

    task automatic plan(input int w, input string label, input bit charge_a, input bit charge_b,
                        input int overrange_a_flag, input int overrange_b_flag);
        plan_label[w] = label;
        plan_charge[w][0] = charge_a;
        plan_charge[w][1] = charge_b;
        plan_overrange[w][0] = overrange_a_flag;
        plan_overrange[w][1] = overrange_b_flag;
    endtask

    // The bench frames the windows itself from the release of rst_n, as logic_tb does, and
    // keeps its own pairing: a window after reset or after a mode change belongs to no pair,
    // a mode change is taken only where a pair may start, and the second window of a pair
    // in swap mode crosses the photodiodes. Inputs are sampled at the falling edge, as the
    // controller samples them.
    bit     reset_seen = 1'b0;
    bit     active = 1'b0;
    int     release_edges = -1;
    int     window_id = 0;
    int     first_window = 0;
    int     sample = 0;
    int     length = 1024;
    logic   [1:0] seen_window;
    logic   seen_swap_en;
    logic   [1:0] mode_window;
    logic   mode_swap;
    phase_t phase;
    bit     crossed;
    phase_t window_phase [WINDOWS];
    bit     window_crossed [WINDOWS];
    int     window_length [WINDOWS];

    // recount of each channel (index 0 is A, 1 is B)
    int  fires [2];
    int  run [2];
    bit  long_run [2];
    bit  pending [2];
    int  pending_window [2];
    int  pending_count [2];
    real expected [2];
    real window_expected [WINDOWS][2];

    // pair sums of each photodiode (index 0 is A, 1 is B)
    int  pair_count [2];
    bit  pair_overrange [2];
    bit  pair_saturated [2];
    real pair_expected [2];
    bit  pair_done [2];
    int  due_wait = 0;
    int  due_window;
    int  due_count [2];
    bit  due_overrange [2];
    bit  due_saturated [2];
    real due_expected [2];
    logic [16:0] held_count_a;
    logic [16:0] held_count_b;
    logic [17:0] held_diff;
    logic        held_overrange_a;
    logic        held_overrange_b;

    // faults gathered between strobes or over a reset, judged once each
    int stray_valid = 0;
    int moved_outputs = 0;
    int unknown_fire = 0;
    int wrong_swap = 0;
    int reset_violations = 0;
    int misaligned_fire = 0;
    int misaligned_swap = 0;

    always @(negedge clk) begin
        seen_window = window;
        seen_swap_en = swap_en;
    end

    always @(negedge rst_n) begin
        if (active)
            between_strobes($sformatf("window %0d, up to the reset", window_id));
        reset_seen = 1'b1;
        active = 1'b0;
        release_edges = -1;
        due_wait = 0;
        for (int c = 0; c < 2; c++) begin
            pending[c] = 1'b0;
            pair_done[c] = 1'b0;
        end
        #0.001;
        check(outputs_clear(),
              $sformatf("outputs cleared at once by the asynchronous reset (fire %b %b, swap %b, count %h %h, diff %h, valid %b, overrange %b %b)",
                        fire_a, fire_b, swap, count_a, count_b, diff, valid, overrange_a, overrange_b));
    end

    always @(posedge rst_n) release_edges = 0;

    always @(negedge clk) begin
        if (reset_seen && !active && !outputs_clear())
            reset_violations++;

        if (release_edges >= 0) begin
            release_edges++;
            if (release_edges == 2) begin
                release_edges = -1;
                check(reset_violations == 0,
                      $sformatf("outputs held at 0 through reset (%0d edges with another value)", reset_violations));
                reset_violations = 0;
                active = 1'b1;
                window_id++;
                first_window = window_id;
                sample = 0;
                mode_window = window;
                mode_swap = swap_en;
                start_window(RESTART, 1'b0);
                for (int c = 0; c < 2; c++) begin
                    fires[c] = 0;
                    run[c] = 0;
                    long_run[c] = 1'b0;
                    expected[c] = 0.0;
                end
                held_count_a = '0;
                held_count_b = '0;
                held_diff = '0;
                held_overrange_a = 1'b0;
                held_overrange_b = 1'b0;
                stray_valid = 0;
                moved_outputs = 0;
                unknown_fire = 0;
                wrong_swap = 0;
            end
        end
    end

    // fire moves only at falling edges and swap only at rising edges, or at reset
    always @(fire_a or fire_b) begin
        if (reset_seen && rst_n === 1'b1 && longint'($realtime * 1000.0) % longint'(PERIOD * 1000.0) != 0)
            misaligned_fire++;
    end

    always @(swap) begin
        if (reset_seen && rst_n === 1'b1
            && longint'($realtime * 1000.0) % longint'(PERIOD * 1000.0) != longint'(PERIOD * 500.0))
            misaligned_swap++;
    end

    task automatic start_window(input phase_t next, input bit next_crossed);
        phase = next;
        crossed = next_crossed;
        length = 1024 << (2 * mode_window);
        window_phase[window_id] = phase;
        window_crossed[window_id] = crossed;
        window_length[window_id] = length;
    endtask

    // a channel's report of a window goes to the photodiode that it carried then
    task automatic report(input int channel, input int w, input int count, input bit overrange_flag);
        int p;
        p = window_crossed[w] ? 1 - channel : channel;
        if (window_phase[w] == FIRST) begin
            pair_count[p] = count;
            pair_overrange[p] = overrange_flag;
            pair_saturated[p] = count == FULL;
            pair_expected[p] = window_expected[w][channel];
        end else if (window_phase[w] == SECOND) begin
            pair_count[p] += count;
            pair_overrange[p] |= overrange_flag;
            pair_saturated[p] |= count == FULL;
            pair_expected[p] += window_expected[w][channel];
            pair_done[p] = 1'b1;
            if (pair_done[0] && pair_done[1]) begin
                pair_done[0] = 1'b0;
                pair_done[1] = 1'b0;
                // the channel's strobe follows at the next falling edge, the pair's one cycle later
                due_wait = 2;
                due_window = w - 1;
                for (int q = 0; q < 2; q++) begin
                    due_count[q] = pair_count[q];
                    due_overrange[q] = pair_overrange[q];
                    due_saturated[q] = pair_saturated[q];
                    due_expected[q] = pair_expected[q];
                end
            end
        end
    endtask

    task automatic between_strobes(input string where);
        check(stray_valid == 0, $sformatf("%s: valid high at %0d other rising edges", where, stray_valid));
        check(moved_outputs == 0, $sformatf("%s: outputs moved at %0d rising edges between strobes",
                                            where, moved_outputs));
        check(unknown_fire == 0, $sformatf("%s: fire unknown at %0d rising edges", where, unknown_fire));
        check(wrong_swap == 0, $sformatf("%s: swap other than planned at %0d rising edges", where, wrong_swap));
        stray_valid = 0;
        moved_outputs = 0;
        unknown_fire = 0;
        wrong_swap = 0;
    endtask

    task automatic judge(input int w);
        int   count [2];
        int   difference;
        real  tolerance;
        string name;

        count[0] = count_a;
        count[1] = count_b;
        difference = diff;
        plan_judged[w] = 1'b1;

        check(valid === 1'b1, $sformatf("pair from window %0d: valid strobe", w));
        check(count_a === due_count[0][16:0] && count_b === due_count[1][16:0],
              $sformatf("pair from window %0d: counts %0d, %0d against %0d, %0d fire cycles recounted",
                        w, count_a, count_b, due_count[0], due_count[1]));
        check(!$isunknown(diff) && difference == count[0] - count[1],
              $sformatf("pair from window %0d: diff %0d against count_a - count_b = %0d", w, diff, count[0] - count[1]));
        check(overrange_a === due_overrange[0] && overrange_b === due_overrange[1],
              $sformatf("pair from window %0d: overrange %b, %b against %b, %b from the recount",
                        w, overrange_a, overrange_b, due_overrange[0], due_overrange[1]));

        for (int p = 0; p < 2; p++) begin
            name = p ? "B" : "A";
            if (plan_charge[w][p]) begin
                tolerance = 2.5 + 2e-5 * due_expected[p];
                check(!$isunknown(count[p]) && count[p] - due_expected[p] <= tolerance
                      && due_expected[p] - count[p] <= tolerance,
                      $sformatf("pair from window %0d, %s: %s counts %0d, charge delivered %.2f packets +- %.2f",
                                w, plan_label[w], name, count[p], due_expected[p], tolerance));
            end
            if (plan_overrange[w][p] >= 0)
                check((p ? overrange_b : overrange_a) === (plan_overrange[w][p] == 1),
                      $sformatf("pair from window %0d, %s: overrange of %s %b, expected %0d",
                                w, plan_label[w], name, p ? overrange_b : overrange_a, plan_overrange[w][p]));
            if (plan_saturated[w][p])
                check(due_saturated[p] && (p ? overrange_b : overrange_a) === 1'b1,
                      $sformatf("pair from window %0d, %s: %s counts %0d with overrange %b, a window saturated at %0d expected",
                                w, plan_label[w], name, count[p], p ? overrange_b : overrange_a, FULL));
        end
        if (plan_diff_most[w] >= 0)
            check(difference <= plan_diff_most[w] && -difference <= plan_diff_most[w],
                  $sformatf("pair from window %0d, %s: diff %0d, at most %0d expected", w, plan_label[w],
                            difference, plan_diff_most[w]));
        if (plan_diff_least[w] >= 0)
            check(difference >= plan_diff_least[w] || -difference >= plan_diff_least[w],
                  $sformatf("pair from window %0d, %s: diff %0d, at least %0d expected", w, plan_label[w],
                            difference, plan_diff_least[w]));

        if (window_crossed[w + 1])
            name = "swapped";
        else
            name = "straight";
        $display("pair from window %0d, %0d cycles, %s: A %0d (charge %.1f), B %0d (charge %.1f), diff %0d, overrange %b %b",
                 w, window_length[w], name, count_a, due_expected[0], count_b, due_expected[1], difference,
                 overrange_a, overrange_b);
        if (plan_label[w] != "")
            $display("    %s", plan_label[w]);

        between_strobes($sformatf("pair from window %0d", w));
        held_count_a = count_a;
        held_count_b = count_b;
        held_diff = diff;
        held_overrange_a = overrange_a;
        held_overrange_b = overrange_b;
    endtask

    // recount at each rising edge: the D of the cycle that ends there, and the charge that
    // the cycle brought to each channel with that channel's own packet
    always @(posedge clk) begin : recount
        logic fired;
        real  current;
        real  packet;
        phase_t next;

        if (reset_seen && !active && !outputs_clear())
            reset_violations++;

        if (active) begin
            if (due_wait == 1) begin
                judge(due_window);
            end else begin
                if (valid !== 1'b0)
                    stray_valid++;
                if (count_a !== held_count_a || count_b !== held_count_b || diff !== held_diff
                    || overrange_a !== held_overrange_a || overrange_b !== held_overrange_b)
                    moved_outputs++;
            end
            if (due_wait > 0)
                due_wait--;

            if (swap !== crossed)
                wrong_swap++;

            sample++;
            for (int c = 0; c < 2; c++) begin
                fired = c ? fire_b : fire_a;
                if (fired === 1'b1) begin
                    if (fires[c] < FULL)
                        fires[c]++;
                    run[c]++;
                    if (run[c] > RUN_LIMIT)
                        long_run[c] = 1'b1;
                end else begin
                    if (fired !== 1'b0)
                        unknown_fire++;
                    run[c] = 0;
                end

                if (c == 0) begin
                    current = model.current_a;
                    packet = model.channel_a.Q0 * (1.0 + current / (model.channel_a.CINT * model.channel_a.WT)
                                                         / model.channel_a.VREF);
                end else begin
                    current = model.current_b;
                    packet = model.channel_b.Q0 * (1.0 + current / (model.channel_b.CINT * model.channel_b.WT)
                                                         / model.channel_b.VREF);
                end
                expected[c] += current * PERIOD * 1e-9 / packet;

                // a window that ends inside a run reports once the run ends or passes the limit
                if (pending[c] && (fired !== 1'b1 || run[c] > RUN_LIMIT)) begin
                    pending[c] = 1'b0;
                    report(c, pending_window[c], pending_count[c], run[c] > RUN_LIMIT);
                end

                if (sample == length) begin
                    window_expected[window_id][c] = expected[c];
                    if (run[c] > 0 && !long_run[c] && fires[c] != FULL) begin
                        pending[c] = 1'b1;
                        pending_window[c] = window_id;
                        pending_count[c] = fires[c];
                    end else begin
                        report(c, window_id, fires[c], long_run[c] || fires[c] == FULL);
                    end
                    fires[c] = 0;
                    long_run[c] = 1'b0;
                    expected[c] = 0.0;
                end
            end

            if (sample == length) begin
                if (phase == FIRST) begin
                    next = SECOND;
                end else if (seen_window != mode_window || seen_swap_en != mode_swap) begin
                    mode_window = seen_window;
                    mode_swap = seen_swap_en;
                    next = RESTART;
                end else begin
                    next = FIRST;
                end
                window_id++;
                sample = 0;
                start_window(next, mode_swap && next == SECOND);
            end
        end
    end

    // stimulus
    task automatic at_sample(input int w, input int k);
        wait (window_id == w && sample == k);
        #1;
    endtask

    task automatic currents(input real current_a, input real current_b);
        i_a = current_a;
        i_b = current_b;
    endtask

    task automatic burst_a(input int cycles);
        real background;
        background = i_a;
        i_a = 100e-6;
        repeat (cycles) @(posedge clk);
        #1;
        i_a = background;
    endtask

    task automatic release_near(input bit rising, input real offset);
        if (rising)
            @(posedge clk);
        else
            @(negedge clk);
        if (offset < 0.0)
            #(PERIOD + offset);
        else
            #(offset);
        rst_n = 1'b1;
    endtask

    task automatic assert_reset_within(input int w);
        at_sample(w, 500);
        #37.3;
        $display("reset asserted in window %0d: counts %0d, %0d", w, count_a, count_b);
        rst_n = 1'b0;
    endtask

    // a reset with light present, released near a clock edge, and the first pair after it
    task automatic reset_case(input bit rising, input real offset, input real current_a, input real current_b,
                              input string label);
        int w;
        w = window_id;
        assert_reset_within(w);
        currents(current_a, current_b);
        repeat (20) @(posedge clk);
        release_near(rising, offset);
        wait (active);
        plan(first_window + 1, label, 1'b1, 1'b1, 0, 0);
        at_sample(first_window + 3, 100);
    endtask

    int w;

    initial begin
        // power-up with light present: rst_n unknown, then asserted between clock edges
        rst_n = 1'bx;
        window = 2'd0;
        swap_en = 1'b0;
        currents(1e-6, 100e-9);
        #30;
        rst_n = 1'b0;
        repeat (20) @(posedge clk);
        release_near(1'b0, -0.05);
        wait (active);

        // swap off, 2^10 cycles
        w = first_window + 1;
        plan(w, "1 uA and 100 nA, first pair after reset, released 50 ps before a falling edge", 1'b1, 1'b1, 0, 0);
        w += 2;
        at_sample(w, 0);
        currents(5e-6, 2e-6);
        plan(w, "5 uA and 2 uA, swap off", 1'b1, 1'b1, 0, 0);

        // overload of channel A beside 1 uA in channel B
        w += 2;
        at_sample(w, 0);
        currents(15e-6, 1e-6);
        plan(w, "15 uA beside 1 uA, swap off", 1'b0, 1'b1, 1, 0);
        w += 2;
        at_sample(w, 0);
        currents(1e-6, 1e-6);
        plan(w, "1 uA and 1 uA after the overload of A, swap_en set inside the pair", 1'b0, 1'b1, -1, 0);
        at_sample(w, 500);
        swap_en = 1'b1;

        // swap on, restarting after the pair
        w += 3;
        at_sample(w - 1, 0);
        currents(5e-6, 2e-6);
        plan(w, "5 uA and 2 uA, swap on, window set to 2^14 inside the pair", 1'b1, 1'b1, 0, 0);
        at_sample(w, 300);
        window = 2'd2;

        // 2^14 cycles: equal light, swap cancels the channels' gain mismatch
        w += 3;
        at_sample(w - 1, 0);
        currents(8e-6, 8e-6);
        plan(w, "8 uA and 8 uA, swap on, 2^14 cycles, swap_en cleared inside the pair", 1'b1, 1'b1, 0, 0);
        plan_diff_most[w] = 3;
        at_sample(w + 1, 1000);
        swap_en = 1'b0;
        w += 3;
        plan(w, "8 uA and 8 uA, swap off, 2^14 cycles, window and swap_en set inside the pair", 1'b1, 1'b1, 0, 0);
        plan_diff_least[w] = 40;
        at_sample(w, 2000);
        window = 2'd3;
        swap_en = 1'b1;

        // 2^16 cycles near full scale, the pair's counts past 16 bits
        w += 3;
        at_sample(w - 1, 0);
        currents(10e-6, 9e-6);
        // The next pair's overload starts right at this pair's end, so a run still open there passes 16
        // and flags this pair as well (XR3). Whether one is open depends on where the residue stands,
        // so the flags are left to the recount.
        plan(w, "10 uA and 9 uA, swap on, 2^16 cycles", 1'b1, 1'b1, -1, -1);
        w += 2;
        at_sample(w, 0);
        currents(13e-6, 13e-6);
        plan(w, "13 uA and 13 uA, swap on, 2^16 cycles, window set to 2^10 inside the pair", 1'b0, 1'b0, 1, 1);
        plan_saturated[w][0] = 1'b1;
        plan_saturated[w][1] = 1'b1;
        at_sample(w, 3000);
        window = 2'd0;

        // 2^10 cycles with swap on, a burst on A in channel B ending 2 cycles before the swap
        // back, whose run passes 16 in channel B's next window, which carries B
        w += 3;
        at_sample(w - 1, 0);
        currents(1e-6, 1e-6);
        plan(w, "1 uA and 1 uA, 8 cycles of 100 uA on A ending 2 cycles before the pair's end", 1'b0, 1'b1, 1, 0);
        at_sample(w + 1, 1024 - 10);
        burst_a(8);
        w += 2;
        plan(w, "1 uA and 1 uA after the burst, whose run passed 16 in channel B", 1'b1, 1'b0, 0, 1);

        // the same burst ending 2 cycles before the swap inside the pair
        w += 2;
        plan(w, "1 uA and 1 uA, 8 cycles of 100 uA on A ending 2 cycles before the swap", 1'b0, 1'b0, 1, 1);
        at_sample(w, 1024 - 10);
        burst_a(8);
        w += 2;
        plan(w, "1 uA and 1 uA after the burst, window changed and restored inside the pair", 1'b1, 1'b1, 0, 0);
        at_sample(w, 200);
        window = 2'd1;
        at_sample(w, 400);
        window = 2'd0;
        w += 2;
        plan(w, "1 uA and 1 uA, no restart after the restored window, swap_en cleared inside the pair",
             1'b1, 1'b1, 0, 0);
        at_sample(w, 500);
        swap_en = 1'b0;

        // swap_en set again inside the window that restarts, so a second restart follows
        at_sample(w + 2, 500);
        swap_en = 1'b1;
        w += 4;
        plan(w, "1 uA and 1 uA, swap on, after two restarts", 1'b1, 1'b1, 0, 0);

        // resets within a window with light present, released near each clock edge
        at_sample(w + 2, 0);
        reset_case(1'b0, 0.05, 2e-6, 5e-6, "2 uA and 5 uA, swap on, reset released 50 ps after a falling edge");
        reset_case(1'b1, -0.05, 10e-6, 100e-9, "10 uA and 100 nA, swap on, reset released 50 ps before a rising edge");
        reset_case(1'b1, 0.05, 100e-9, 1e-6, "100 nA and 1 uA, swap on, reset released 50 ps after a rising edge");

        between_strobes($sformatf("window %0d, at the end", window_id));
        check(misaligned_fire == 0, $sformatf("fire moved away from a falling edge %0d times", misaligned_fire));
        check(misaligned_swap == 0, $sformatf("swap moved away from a rising edge %0d times", misaligned_swap));
        for (int p = 0; p < WINDOWS; p++)
            if (plan_label[p] != "")
                check(plan_judged[p], $sformatf("pair from window %0d, %s: no valid strobe for it", p, plan_label[p]));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on the run, in cycles
    initial begin
        #(PERIOD * CYCLE_BOUND);
        $fatal(1, "the bench ran past %0d cycles", CYCLE_BOUND);
    end

endmodule
