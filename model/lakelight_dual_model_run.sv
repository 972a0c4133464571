`timescale 1ns / 1ps

module lakelight_dual_model_run #(
    parameter real PERIOD_A      = 200e-9,
    parameter real VREF_A        = 1.0,
    parameter real CINT_A        = 80e-12,
    parameter real Q0_A          = 2.57e-12,
    parameter real A0_A          = 9000.0,
    parameter real WT_A          = 4.5e8,
    parameter real VOS_A         = 0.0,
    parameter real VOS_CMP_A     = 0.0,
    parameter real I_LEAK_A      = 0.0,
    parameter real SLEW_A        = 20e6,
    parameter real OUT_LOW_A     = 0.15,
    parameter real OUT_HIGH_A    = 1.65,
    parameter real SUM_CLAMP_A   = -0.6,
    parameter real C_SUM_A       = 1.3e-12,
    parameter real C_PLATE_OUT_A = 0.0,
    parameter real T_RAMP_A      = 100e-9,
    parameter real T_SETTLE_A    = 90e-9,
    parameter real PERIOD_B      = 200e-9,
    parameter real VREF_B        = 1.0,
    parameter real CINT_B        = 80e-12,
    parameter real Q0_B          = 2.57e-12,
    parameter real A0_B          = 9000.0,
    parameter real WT_B          = 4.5e8,
    parameter real VOS_B         = 0.0,
    parameter real VOS_CMP_B     = 0.0,
    parameter real I_LEAK_B      = 0.0,
    parameter real SLEW_B        = 20e6,
    parameter real OUT_LOW_B     = 0.15,
    parameter real OUT_HIGH_B    = 1.65,
    parameter real SUM_CLAMP_B   = -0.6,
    parameter real C_SUM_B       = 1.3e-12,
    parameter real C_PLATE_OUT_B = 0.0,
    parameter real T_RAMP_B      = 100e-9,
    parameter real T_SETTLE_B    = 90e-9
);

    logic clk = 1'b0;
    logic fire_a = 1'b0;
    logic fire_b = 1'b0;
    logic swap = 1'b0;
    logic decision_a;
    logic decision_b;
    real  i_a;
    real  i_b;
    real  out_a;
    real  out_b;
    real  sum_a;
    real  sum_b;

    lakelight_dual_model #(
        .PERIOD_A(PERIOD_A), .VREF_A(VREF_A), .CINT_A(CINT_A), .Q0_A(Q0_A), .A0_A(A0_A),
        .WT_A(WT_A), .VOS_A(VOS_A), .VOS_CMP_A(VOS_CMP_A), .I_LEAK_A(I_LEAK_A), .SLEW_A(SLEW_A),
        .OUT_LOW_A(OUT_LOW_A), .OUT_HIGH_A(OUT_HIGH_A), .SUM_CLAMP_A(SUM_CLAMP_A),
        .C_SUM_A(C_SUM_A), .C_PLATE_OUT_A(C_PLATE_OUT_A), .T_RAMP_A(T_RAMP_A),
        .T_SETTLE_A(T_SETTLE_A),
        .PERIOD_B(PERIOD_B), .VREF_B(VREF_B), .CINT_B(CINT_B), .Q0_B(Q0_B), .A0_B(A0_B),
        .WT_B(WT_B), .VOS_B(VOS_B), .VOS_CMP_B(VOS_CMP_B), .I_LEAK_B(I_LEAK_B), .SLEW_B(SLEW_B),
        .OUT_LOW_B(OUT_LOW_B), .OUT_HIGH_B(OUT_HIGH_B), .SUM_CLAMP_B(SUM_CLAMP_B),
        .C_SUM_B(C_SUM_B), .C_PLATE_OUT_B(C_PLATE_OUT_B), .T_RAMP_B(T_RAMP_B),
        .T_SETTLE_B(T_SETTLE_B)
    ) model (
        .clk, .fire_a, .fire_b, .swap, .i_a, .i_b, .decision_a, .decision_b,
        .out_a, .out_b, .sum_a, .sum_b
    );

    // decision flops on the falling edge, as in the controller
    always @(negedge clk) begin
        fire_a <= decision_a;
        fire_b <= decision_b;
    end

    int  warmup;
    int  cycles;
    int  swapped;
    int  cycle;
    int  burst_start;
    int  burst_cycles;
    real quiet_current;
    real burst_current;
    int  window;

    // per window (0, 1) and channel (0 is A, 1 is B)
    int   packets [2][2];
    int   dumps [2][2];
    int   longest_run [2][2];
    real  out_start [2][2];
    real  out_end [2][2];
    real  fire_steps [2][2];
    real  dump_steps [2][2];
    int   run [2];
    real  out_before [2];
    real  step;
    logic fired [2];

    function automatic real out_of(input int channel);
        return channel ? out_b : out_a;
    endfunction

    initial begin
        if (!$value$plusargs("i_a=%f", i_a)) $fatal(1, "no +i_a");
        if (!$value$plusargs("i_b=%f", i_b)) $fatal(1, "no +i_b");
        if (!$value$plusargs("warmup=%d", warmup)) $fatal(1, "no +warmup");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        if (!$value$plusargs("swap=%d", swapped)) $fatal(1, "no +swap");

        // optional burst on photodiode A, over cycles numbered from 1 across both windows
        if (!$value$plusargs("burst_current=%f", burst_current)) burst_current = i_a;
        if (!$value$plusargs("burst_start=%d", burst_start)) burst_start = 0;
        if (!$value$plusargs("burst_cycles=%d", burst_cycles)) burst_cycles = 0;
        quiet_current = i_a;

        repeat (warmup) begin
            #100 clk = 1'b1;
            #100 clk = 1'b0;
        end

        // Two windows, OUT at each rising edge and fire held over the cycle before it.
        // The lines of each window name the channel, so with +swap=1 the second window's
        // channel A carries photodiode B. Runs are counted across the two windows.
        for (int channel = 0; channel < 2; channel++)
            run[channel] = 0;
        for (cycle = 0; cycle < 2 * cycles; cycle++) begin
            window = cycle / cycles;
            if (cycle % cycles == 0) begin
                for (int channel = 0; channel < 2; channel++) begin
                    packets[window][channel] = 0;
                    dumps[window][channel] = 0;
                    longest_run[window][channel] = 0;
                    fire_steps[window][channel] = 0.0;
                    dump_steps[window][channel] = 0.0;
                    out_start[window][channel] = out_of(channel);
                end
            end

            #1;
            if (cycle + 1 >= burst_start && cycle + 1 < burst_start + burst_cycles)
                i_a = burst_current;
            else
                i_a = quiet_current;
            #98;
            for (int channel = 0; channel < 2; channel++)
                out_before[channel] = out_of(channel);
            fired[0] = fire_a;
            fired[1] = fire_b;
            #1 clk = 1'b1;
            #1;

            // swap after the last rising edge of the first window, as the controller moves it
            if (swapped && cycle == cycles - 1)
                swap = 1'b1;

            for (int channel = 0; channel < 2; channel++) begin
                step = out_of(channel) - out_before[channel];
                run[channel] = fired[channel] ? run[channel] + 1 : 0;
                if (run[channel] > longest_run[window][channel])
                    longest_run[window][channel] = run[channel];
                if (fired[channel]) begin
                    packets[window][channel]++;
                    fire_steps[window][channel] += step;
                end else begin
                    dumps[window][channel]++;
                    dump_steps[window][channel] += step;
                end
                out_end[window][channel] = out_of(channel);
            end
            #99 clk = 1'b0;
        end

        for (window = 0; window < 2; window++) begin
            for (int channel = 0; channel < 2; channel++) begin
                string name;
                name = $sformatf("w%0d_%s", window + 1, channel ? "b" : "a");
                $display("%s_packets = %0d", name, packets[window][channel]);
                $display("%s_out_start = %.12e", name, out_start[window][channel]);
                $display("%s_out_end = %.12e", name, out_end[window][channel]);
                $display("%s_fire_step = %.12e", name,
                         packets[window][channel] ? fire_steps[window][channel] / packets[window][channel] : 0.0);
                $display("%s_dump_step = %.12e", name,
                         dumps[window][channel] ? dump_steps[window][channel] / dumps[window][channel] : 0.0);
                $display("%s_fires = %0d", name, packets[window][channel]);
                $display("%s_dumps = %0d", name, dumps[window][channel]);
                $display("%s_longest_run = %0d", name, longest_run[window][channel]);
            end
        end
        $finish;
    end

endmodule
