`timescale 1ns / 1ps

module lakelight_model_run #(
    parameter real PERIOD      = 200e-9,
    parameter real VREF        = 1.0,
    parameter real CINT        = 80e-12,
    parameter real Q0          = 2.57e-12,
    parameter real A0          = 9000.0,
    parameter real WT          = 4.5e8,
    parameter real VOS         = 0.0,
    parameter real VOS_CMP     = 0.0,
    parameter real I_LEAK      = 0.0,
    parameter real SLEW        = 20e6,
    parameter real OUT_LOW     = 0.15,
    parameter real OUT_HIGH    = 1.65,
    parameter real SUM_CLAMP   = -0.6,
    parameter real C_SUM       = 1.3e-12,
    parameter real C_PLATE_OUT = 0.0,
    parameter real T_RAMP      = 100e-9,
    parameter real T_SETTLE    = 90e-9
);

    logic clk = 1'b0;
    logic fire = 1'b0;
    logic decision;
    real  i_pd;
    real  out;
    real  sum;

    lakelight_model #(
        .PERIOD(PERIOD), .VREF(VREF), .CINT(CINT), .Q0(Q0), .A0(A0), .WT(WT),
        .VOS(VOS), .VOS_CMP(VOS_CMP), .I_LEAK(I_LEAK), .SLEW(SLEW),
        .OUT_LOW(OUT_LOW), .OUT_HIGH(OUT_HIGH), .SUM_CLAMP(SUM_CLAMP), .C_SUM(C_SUM),
        .C_PLATE_OUT(C_PLATE_OUT), .T_RAMP(T_RAMP), .T_SETTLE(T_SETTLE)
    ) model (
        .clk(clk), .fire(fire), .i_pd(i_pd), .decision(decision), .out(out), .sum(sum)
    );

    // decision flop on the falling edge, as in the controller
    always @(negedge clk) fire <= decision;

    int  warmup;
    int  cycles;
    int  cycle;
    int  burst_start;
    int  burst_cycles;
    real quiet_current;
    real burst_current;
    int  run;
    int  longest_run;
    int  packets;
    int  fires;
    int  dumps;
    real out_start;
    real out_before;
    real fire_steps;
    real dump_steps;
    logic fired;

    initial begin
        if (!$value$plusargs("i_pd=%f", i_pd)) $fatal(1, "no +i_pd");
        if (!$value$plusargs("warmup=%d", warmup)) $fatal(1, "no +warmup");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");

        // optional burst inside the window
        if (!$value$plusargs("burst_current=%f", burst_current)) burst_current = i_pd;
        if (!$value$plusargs("burst_start=%d", burst_start)) burst_start = 0;
        if (!$value$plusargs("burst_cycles=%d", burst_cycles)) burst_cycles = 0;
        quiet_current = i_pd;

        repeat (warmup) begin
            #100 clk = 1'b1;
            #100 clk = 1'b0;
        end

        // window: OUT at each rising edge, fire held over the cycle before it
        packets = 0;
        fires = 0;
        dumps = 0;
        fire_steps = 0.0;
        dump_steps = 0.0;
        out_start = out;
        run = 0;
        longest_run = 0;
        for (cycle = 0; cycle < cycles; cycle++) begin
            #99;
            out_before = out;
            fired = fire;
            #1 clk = 1'b1;
            i_pd = (cycle + 1 >= burst_start && cycle + 1 < burst_start + burst_cycles) ? burst_current : quiet_current;
            #1;
            run = fired ? run + 1 : 0;
            if (run > longest_run) longest_run = run;
            if (fired) begin
                packets = packets + 1;
                fires = fires + 1;
                fire_steps = fire_steps + (out - out_before);
            end else begin
                dumps = dumps + 1;
                dump_steps = dump_steps + (out - out_before);
            end
            #99 clk = 1'b0;
        end

        $display("packets = %0d", packets);
        $display("out_start = %.12e", out_start);
        $display("out_end = %.12e", out);
        $display("fire_step = %.12e", fires ? fire_steps / fires : 0.0);
        $display("dump_step = %.12e", dumps ? dump_steps / dumps : 0.0);
        $display("fires = %0d", fires);
        $display("dumps = %0d", dumps);
        $display("longest_run = %0d", longest_run);
        $finish;
    end

endmodule
