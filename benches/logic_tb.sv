`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 200.0;
    localparam int WINDOW = 65536;
    localparam int FULL = 65535;
    localparam int RUN_LIMIT = 16;
    localparam int WINDOWS = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    real         i_pd = 0.0;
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

    // what each window must show besides the recount of fire
    real   plan_current [WINDOWS];
    int    plan_overrange [WINDOWS];
    bit    plan_saturated [WINDOWS];
    string plan_label [WINDOWS];

    initial begin
        for (int w = 0; w < WINDOWS; w++) begin
            plan_current[w] = -1.0;
            plan_overrange[w] = -1;
            plan_saturated[w] = 1'b0;
            plan_label[w] = "";
        end
    end

    task automatic plan(input int w, input real current, input int overrange_flag,
                        input bit saturated, input string label);
        plan_current[w] = current;
        plan_overrange[w] = overrange_flag;
        plan_saturated[w] = saturated;
        plan_label[w] = label;
    endtask

    // The bench frames the windows itself from the release of rst_n: the synchroniser
    // holds the loop for two falling edges, and each rising edge after that samples
    // the D of one cycle, the value that the counter takes at the next falling edge.
    bit          reset_seen = 1'b0;
    bit          active = 1'b0;
    int          release_edges = -1;
    int          window_id = 0;
    int          first_window = 0;
    int          sample = 0;
    int          fires = 0;
    int          run = 0;
    int          last_run = 0;
    int          longest = 0;
    bit          long_run = 1'b0;
    bit          due = 1'b0;
    bit          pending = 1'b0;
    int          due_window;
    int          due_count;
    bit          due_overrange;
    int          due_longest;
    logic [15:0] held_count;
    logic        held_overrange;

    // faults gathered over a window or a reset, judged once each
    int stray_valid = 0;
    int moved_outputs = 0;
    int unknown_fire = 0;
    int reset_violations = 0;
    int misaligned_fire = 0;

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        active = 1'b0;
        release_edges = -1;
        due = 1'b0;
        pending = 1'b0;
        #0.001;
        check(fire === 1'b0 && count === '0 && valid === 1'b0 && overrange === 1'b0,
              $sformatf("outputs cleared at once by the asynchronous reset (fire %b, count %h, valid %b, overrange %b)",
                        fire, count, valid, overrange));
    end

    always @(posedge rst_n) release_edges = 0;

    always @(negedge clk) begin
        if (reset_seen && !active && (fire !== 1'b0 || count !== '0 || valid !== 1'b0 || overrange !== 1'b0))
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
                fires = 0;
                run = 0;
                longest = 0;
                long_run = 1'b0;
                held_count = '0;
                held_overrange = 1'b0;
                stray_valid = 0;
                moved_outputs = 0;
                unknown_fire = 0;
            end
        end
    end

    // fire follows the decision flop, which moves only at falling edges or at reset
    always @(fire) begin
        if (reset_seen && rst_n === 1'b1 && longint'($realtime * 1000.0) % longint'(PERIOD * 1000.0) != 0)
            misaligned_fire++;
    end

    task automatic judge(input int w);
        real expected;
        real tolerance;

        if (w == first_window) begin
            check(valid === 1'b0, $sformatf("window %0d: no valid strobe at the end of the first window after reset", w));
            check(count === '0 && overrange === 1'b0,
                  $sformatf("window %0d: count and overrange stay 0 after the first window (count %0d, overrange %b)",
                            w, count, overrange));
            $display("window %0d, first after reset: valid %b, longest run %0d", w, valid, due_longest);
        end else begin
            check(valid === 1'b1, $sformatf("window %0d: valid strobe at the window end", w));
            check(count === due_count[15:0],
                  $sformatf("window %0d: count %0d against %0d fire cycles recounted", w, count, due_count));
            check(overrange === due_overrange,
                  $sformatf("window %0d: overrange %b against %b from the recount (longest run %0d)",
                            w, overrange, due_overrange, due_longest));
            if (plan_current[w] >= 0.0) begin
                expected = plan_current[w] * PERIOD * 1e-9 * WINDOW / model.Q0;
                tolerance = 2.0 + 0.002 * expected;
                check(!$isunknown(count) && (count - expected <= tolerance) && (expected - count <= tolerance),
                      $sformatf("window %0d, %s: count %0d, expected %.1f +- %.1f", w, plan_label[w], count, expected, tolerance));
            end
            if (plan_overrange[w] >= 0)
                check(overrange === (plan_overrange[w] == 1),
                      $sformatf("window %0d, %s: overrange %b, expected %0d", w, plan_label[w], overrange, plan_overrange[w]));
            if (plan_saturated[w])
                check(count === FULL[15:0], $sformatf("window %0d, %s: count %0d, expected to saturate at %0d",
                                                      w, plan_label[w], count, FULL));
            $display("window %0d, %s: count %0d, overrange %b, longest run %0d",
                     w, plan_label[w], count, overrange, due_longest);
        end

        check(stray_valid == 0, $sformatf("window %0d: valid high at %0d other rising edges", w, stray_valid));
        check(moved_outputs == 0, $sformatf("window %0d: count or overrange moved at %0d rising edges between strobes",
                                            w, moved_outputs));
        check(unknown_fire == 0, $sformatf("window %0d: fire unknown at %0d rising edges", w, unknown_fire));
        stray_valid = 0;
        moved_outputs = 0;
        unknown_fire = 0;
        held_count = count;
        held_overrange = overrange;
    endtask

    // recount of fire
    always @(posedge clk) begin
        if (reset_seen && !active && (fire !== 1'b0 || count !== '0 || valid !== 1'b0 || overrange !== 1'b0))
            reset_violations++;

        if (active) begin
            if (due) begin
                due = 1'b0;
                judge(due_window);
            end else begin
                if (valid !== 1'b0)
                    stray_valid++;
                if (count !== held_count || overrange !== held_overrange)
                    moved_outputs++;
            end

            sample++;
            if (fire === 1'b1) begin
                if (fires < FULL)
                    fires++;
                run++;
                if (run > RUN_LIMIT)
                    long_run = 1'b1;
                if (run > longest)
                    longest = run;
            end else begin
                if (fire !== 1'b0)
                    unknown_fire++;
                if (run > 0)
                    last_run = run;
                run = 0;
            end

            // a window that ends inside a run is judged once the run ends or passes the limit
            if (pending && (fire !== 1'b1 || run > RUN_LIMIT)) begin
                pending = 1'b0;
                due = 1'b1;
                due_overrange = run > RUN_LIMIT;
            end

            if (sample == WINDOW) begin
                due = !(run > 0 && !long_run && fires != FULL);
                pending = !due;
                due_window = window_id;
                due_count = fires;
                due_overrange = long_run || fires == FULL;
                due_longest = longest;
                window_id++;
                sample = 0;
                fires = 0;
                longest = 0;
                long_run = 1'b0;
            end
        end
    end

    // stimulus
    task automatic at_sample(input int w, input int k);
        wait (window_id == w && sample == k);
        #1;
    endtask

    task automatic steady(input int w, input real current, input string label);
        at_sample(w, 0);
        i_pd = current;
        plan(w, current, 0, 1'b0, label);
    endtask

    task automatic burst(input int cycles);
        real background;
        background = i_pd;
        i_pd = 100e-6;
        repeat (cycles) @(posedge clk);
        #1;
        i_pd = background;
    endtask

    // The decision net is forced for whole cycles, so the run on fire has an exact
    // length, framed by forced zeros. The model still integrates, and the charge that
    // the forced packets drew is repaid over the next few hundred cycles without fire.
    task automatic forced_run(input int length);
        force decision = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        force decision = 1'b1;
        repeat (length) @(posedge clk);
        #1;
        force decision = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        release decision;
        check(last_run == length, $sformatf("forced run of %0d cycles seen on fire as %0d", length, last_run));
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
        at_sample(w, 1000);
        #37.3;
        $display("reset asserted in window %0d: count %0d, overrange %b", w, count, overrange);
        rst_n = 1'b0;
    endtask

    int w;

    initial begin
        // power-up: rst_n unknown, then asserted between clock edges
        rst_n = 1'bx;
        i_pd = 10e-9;
        #30;
        rst_n = 1'b0;
        repeat (20) @(posedge clk);
        release_near(1'b0, -0.05);
        wait (active);

        // currents across the range
        w = first_window + 1;
        plan(w, 10e-9, 0, 1'b0, "10 nA, reset released 50 ps before a falling edge");
        w++;
        steady(w, 100e-9, "100 nA");
        w++;
        steady(w, 1e-6, "1 uA");
        w++;
        steady(w, 5e-6, "5 uA");
        w++;
        at_sample(w, 0);
        i_pd = 10e-6;
        plan(w, 10e-6, 1, 1'b0, "10 uA, its last run carried on into the 13 uA overload");

        // above full scale
        w++;
        at_sample(w, 0);
        i_pd = 13e-6;
        plan(w, -1.0, 1, 1'b0, "13 uA from 10 uA");
        w++;
        plan(w, -1.0, 1, 1'b1, "13 uA");
        w++;
        at_sample(w, 0);
        i_pd = 1e-6;
        plan(w, -1.0, -1, 1'b0, "1 uA after 13 uA");
        w++;
        steady(w, 5e-6, "5 uA after the overload");

        // half-window overload
        w++;
        at_sample(w, 0);
        i_pd = 15e-6;
        plan(w, -1.0, 1, 1'b0, "15 uA for 32768 cycles, then 5 uA");
        at_sample(w, 32768);
        i_pd = 5e-6;
        w++;
        plan(w, 5e-6, 0, 1'b0, "5 uA after the half-window overload");

        // bursts of 100 uA on 1 uA
        w++;
        at_sample(w, 0);
        i_pd = 1e-6;
        plan(w, -1.0, 1, 1'b0, "1 uA with 8 cycles at 100 uA");
        at_sample(w, 30000);
        burst(8);
        w++;
        plan(w, 1e-6, 0, 1'b0, "1 uA after the 8-cycle burst");
        w++;
        plan(w, -1.0, 1, 1'b0, "1 uA with 12 cycles at 100 uA");
        at_sample(w, 30000);
        burst(12);
        w++;
        plan(w, 1e-6, 0, 1'b0, "1 uA after the 12-cycle burst");

        // forced runs at the limit, inside a window and across its end
        w++;
        plan(w, -1.0, 0, 1'b0, "1 uA with a forced run of 16");
        at_sample(w, 30000);
        forced_run(16);
        w++;
        plan(w, -1.0, 1, 1'b0, "1 uA with a forced run of 17");
        at_sample(w, 30000);
        forced_run(17);
        w++;
        plan(w, -1.0, 0, 1'b0, "1 uA ending in 8 cycles of a run of 16");
        at_sample(w, WINDOW - 8 - 3);
        forced_run(16);
        w++;
        plan(w, -1.0, 1, 1'b0, "8 more cycles of the run of 16, ending in 9 cycles of a run of 17");
        at_sample(w, WINDOW - 9 - 3);
        forced_run(17);
        w++;
        plan(w, -1.0, 1, 1'b0, "starting with 8 more cycles of the run of 17");
        w++;
        plan(w, -1.0, 1, 1'b0, "1 uA ending in a run of 17 on its last cycle");
        at_sample(w, WINDOW - 17 - 3);
        forced_run(17);
        w++;
        plan(w, -1.0, 0, 1'b0, "1 uA after a run that ended with the window");

        // an 8-cycle burst that ends 2 cycles before the window's end
        w++;
        plan(w, -1.0, 1, 1'b0, "1 uA with 8 cycles at 100 uA ending 2 cycles before the window's end");
        at_sample(w, WINDOW - 10);
        burst(8);
        w++;
        plan(w, -1.0, 1, 1'b0, "1 uA after the burst, whose run passed 16 in this window");
        w++;
        plan(w, 1e-6, 0, 1'b0, "1 uA after the boundary burst");

        // reset within a window, released 50 ps after a falling edge
        w++;
        assert_reset_within(w);
        i_pd = 10e-6;
        repeat (20) @(posedge clk);
        release_near(1'b0, 0.05);
        wait (active);
        w = first_window + 1;
        plan(w, 10e-6, 0, 1'b0, "10 uA, reset released 50 ps after a falling edge");

        // released 50 ps before a rising edge
        w++;
        assert_reset_within(w);
        i_pd = 5e-6;
        repeat (20) @(posedge clk);
        release_near(1'b1, -0.05);
        wait (active);
        w = first_window + 1;
        plan(w, 5e-6, 0, 1'b0, "5 uA, reset released 50 ps before a rising edge");

        // released 50 ps after a rising edge
        w++;
        assert_reset_within(w);
        i_pd = 100e-9;
        repeat (20) @(posedge clk);
        release_near(1'b1, 0.05);
        wait (active);
        w = first_window + 1;
        plan(w, 100e-9, 0, 1'b0, "100 nA, reset released 50 ps after a rising edge");

        at_sample(w + 1, 1);
        check(misaligned_fire == 0, $sformatf("fire moved away from a falling edge %0d times", misaligned_fire));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on the run, in cycles
    initial begin
        #(PERIOD * WINDOW * WINDOWS);
        $fatal(1, "the bench ran past %0d windows", WINDOWS);
    end

endmodule
