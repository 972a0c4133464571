// The including module declares clk, rst_n, PERIOD and checkpoint(where), which counts unknown outputs.

    task automatic edges(input int number, input string where);
        repeat (number) begin
            @(clk);
            #1;
            checkpoint(where);
        end
    endtask

    task automatic run_for(input int cycles, input string where);
        repeat (cycles) @(posedge clk);
        #1;
        checkpoint(where);
    endtask

    // assertion 37 ns after a rising edge, away from both edges
    task automatic assert_reset(input string where);
        @(posedge clk);
        #37;
        rst_n = 1'b0;
        #0.001;
        checkpoint({where, ", at once after rst_n falls"});
        #1;
        checkpoint({where, ", 1 ns after rst_n falls"});
        edges(4, {where, ", clock edges in reset"});
    endtask

    task automatic release_at(input bit rising, input real offset, input string where);
        if (rising)
            @(posedge clk);
        else
            @(negedge clk);
        if (offset < 0.0)
            #(PERIOD + offset);
        else if (offset > 0.0)
            #(offset);
        rst_n = 1'b1;
        #0.001;
        checkpoint({where, ", at once after release"});
        edges(8, {where, ", clock edges after release"});
    endtask

    // power-up, releases near both clock edges, and a short pulse
    task automatic reset_cases();
        // power-up with the flops unknown, reset asserted before the first clock edge
        rst_n = 1'bx;
        #20;
        rst_n = 1'b0;
        #0.001;
        checkpoint("power-up, at once after rst_n falls");
        #10;
        checkpoint("power-up, 10 ns after rst_n falls, before any clock edge");
        edges(6, "power-up, clock edges in reset");

        release_at(1'b1, -0.05, "released 50 ps before a rising edge");
        run_for(100, "running");

        assert_reset("within a cycle");
        release_at(1'b1, 0.05, "released 50 ps after a rising edge");
        run_for(100, "running");

        assert_reset("within a cycle");
        release_at(1'b0, -0.05, "released 50 ps before a falling edge");
        run_for(100, "running");

        assert_reset("within a cycle");
        release_at(1'b0, 0.05, "released 50 ps after a falling edge");
        run_for(100, "running");

        // edges coincide with the release, so either order of the events must come out clean
        assert_reset("within a cycle");
        release_at(1'b0, 0.0, "released on a falling edge");
        run_for(100, "running");

        assert_reset("within a cycle");
        release_at(1'b1, 0.0, "released on a rising edge");
        run_for(100, "running");

        // a reset pulse shorter than a clock phase
        @(negedge clk);
        #40;
        rst_n = 1'b0;
        #0.001;
        checkpoint("3 ns reset pulse, at once after rst_n falls");
        #3;
        rst_n = 1'b1;
        #0.001;
        checkpoint("3 ns reset pulse, at once after release");
        edges(8, "3 ns reset pulse, clock edges after release");
    endtask
