module lakelight_model #(
    // SI units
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
) (
    input  logic clk,
    input  logic fire,
    input  real  i_pd,
    output logic decision,
    output real  out,
    output real  sum
);

    real debt;
    real v_sum;
    real q_packet;
    real target;
    real reach;
    real previous;
    real excess;
    logic railed;

    initial begin
        out      = VREF;
        sum      = VOS;
        debt     = 0.0;
        railed   = 1'b0;
        decision = 1'b0;
    end

    always @(posedge clk) begin
        // SUM where S_fire opens, with the tracking term while the OTA is linear
        if (railed) v_sum = sum;
        else        v_sum = VOS - (out - VREF) / A0 - (i_pd / CINT) / WT;

        // Plate A's coupling to OUT adds the charge of OUT's ramp between the
        // opening of S_ref and that of S_fire.
        q_packet = 0.0;
        if (fire) begin
            q_packet = Q0 * (VREF - v_sum) / VREF;
            if (!railed) q_packet = q_packet + C_PLATE_OUT * i_pd * T_RAMP / CINT;
        end

        // OUT follows the charge within the OTA's slew and output swing
        target = out + ((i_pd + I_LEAK) * PERIOD - q_packet + debt) / CINT;
        reach = SLEW * PERIOD;
        if (fire) reach = SLEW * T_SETTLE + (i_pd + I_LEAK) * (PERIOD - T_SETTLE) / CINT;
        previous = out;
        out = target;
        if (out > previous + reach) out = previous + reach;
        if (out < previous - reach) out = previous - reach;
        if (out > OUT_HIGH) out = OUT_HIGH;
        if (out < OUT_LOW)  out = OUT_LOW;

        // Charge that Cint could not take stays on SUM until its junctions
        // clamp it, and the charge beyond the clamp is lost.
        excess = (target - out) * CINT;
        sum = VOS - excess / (CINT + C_SUM);
        if (sum < SUM_CLAMP) begin
            sum = SUM_CLAMP;
            excess = (VOS - SUM_CLAMP) * (CINT + C_SUM);
        end
        debt = excess;
        railed = excess != 0.0;

        // comparator at the rising edge
        decision <= (out > VREF + VOS_CMP);
    end

endmodule
