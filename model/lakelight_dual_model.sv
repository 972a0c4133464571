module lakelight_dual_model #(
    // SI units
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
) (
    input  logic clk,
    input  logic fire_a,
    input  logic fire_b,
    input  logic swap,
    input  real  i_a,
    input  real  i_b,
    output logic decision_a,
    output logic decision_b,
    output real  out_a,
    output real  out_b,
    output real  sum_a,
    output real  sum_b
);

    // The swap block switches a few ns after a rising edge, and the models take a cycle's
    // charge at the rising edge that ends it. The routing is therefore latched at the
    // falling edge, so the edge at which swap moves still charges the old channel.
    logic crossed = 1'b0;
    real  current_a;
    real  current_b;

    always @(negedge clk) crossed <= swap;

    assign current_a = crossed ? i_b : i_a;
    assign current_b = crossed ? i_a : i_b;

    lakelight_model #(
        .PERIOD(PERIOD_A), .VREF(VREF_A), .CINT(CINT_A), .Q0(Q0_A), .A0(A0_A), .WT(WT_A),
        .VOS(VOS_A), .VOS_CMP(VOS_CMP_A), .I_LEAK(I_LEAK_A), .SLEW(SLEW_A),
        .OUT_LOW(OUT_LOW_A), .OUT_HIGH(OUT_HIGH_A), .SUM_CLAMP(SUM_CLAMP_A), .C_SUM(C_SUM_A),
        .C_PLATE_OUT(C_PLATE_OUT_A), .T_RAMP(T_RAMP_A), .T_SETTLE(T_SETTLE_A)
    ) channel_a (
        .clk, .fire(fire_a), .i_pd(current_a), .decision(decision_a), .out(out_a), .sum(sum_a)
    );

    lakelight_model #(
        .PERIOD(PERIOD_B), .VREF(VREF_B), .CINT(CINT_B), .Q0(Q0_B), .A0(A0_B), .WT(WT_B),
        .VOS(VOS_B), .VOS_CMP(VOS_CMP_B), .I_LEAK(I_LEAK_B), .SLEW(SLEW_B),
        .OUT_LOW(OUT_LOW_B), .OUT_HIGH(OUT_HIGH_B), .SUM_CLAMP(SUM_CLAMP_B), .C_SUM(C_SUM_B),
        .C_PLATE_OUT(C_PLATE_OUT_B), .T_RAMP(T_RAMP_B), .T_SETTLE(T_SETTLE_B)
    ) channel_b (
        .clk, .fire(fire_b), .i_pd(current_b), .decision(decision_b), .out(out_b), .sum(sum_b)
    );

endmodule
