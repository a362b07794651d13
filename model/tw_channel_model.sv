// ----------------------------------------------------------------------------
// tw_channel_model.sv   real-number model of one comparator channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_channel_model #(
    // tt fit of the model bench, signoff sim on the extracted core
    // Va lies far above any input because the law also carries the fixed
    // delay of the clock buffer and the SR stage.

    // regeneration
    parameter real T_NS           = 0.09730,    // delay per neper of overdrive
    parameter real VA_V           = 2446.9,     // overdrive of zero delay
    parameter real FLOOR_NS       = 0.9854,     // delay with the latch input fully steered
    parameter real HALF_PERIOD_NS = 10.0,

    // trip offset against common mode, linear between the three points
    parameter real CM_LOW_V       = 0.05,
    parameter real CM_MID_V       = 0.6,
    parameter real CM_HIGH_V      = 1.15,
    parameter real OFFSET_LOW_V   = -0.2539e-3,
    parameter real OFFSET_MID_V   = -0.1758e-3,
    parameter real OFFSET_HIGH_V  = -0.1758e-3
) (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic pd,
    output logic out
);

    integer decision = 0;

    initial out = 1'b0;

    function automatic real offset_at(input real cm);
        if (cm <= CM_LOW_V)
            return OFFSET_LOW_V;
        if (cm <= CM_MID_V)
            return OFFSET_LOW_V + (OFFSET_MID_V - OFFSET_LOW_V) * (cm - CM_LOW_V) / (CM_MID_V - CM_LOW_V);
        if (cm <= CM_HIGH_V)
            return OFFSET_MID_V + (OFFSET_HIGH_V - OFFSET_MID_V) * (cm - CM_MID_V) / (CM_HIGH_V - CM_MID_V);
        return OFFSET_HIGH_V;
    endfunction

    // t = T ln(Va / |dVin|), clamped to [floor, half period]. A zero or tiny
    // overdrive returns the half period, which the caller treats as no decision.
    function automatic real delay_ns(input real overdrive);
        real magnitude;
        real wait_ns;
        magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
        if (magnitude <= VA_V * $exp(-HALF_PERIOD_NS / T_NS))
            return HALF_PERIOD_NS;
        wait_ns = T_NS * $ln(VA_V / magnitude);
        if (wait_ns < FLOOR_NS)
            return FLOOR_NS;
        return (wait_ns > HALF_PERIOD_NS) ? HALF_PERIOD_NS : wait_ns;
    endfunction

    // A decision that has not resolved by the falling edge is lost, as in the
    // latch, and the SR stage keeps the previous output.
    task automatic resolve(input integer id, input logic value, input real wait_ns);
        fork
            begin
                #(wait_ns);
                if (id == decision && !pd)
                    out = value;
            end
        join_none
    endtask

    // decision
    always @(posedge clk) begin
        real overdrive;
        real wait_ns;
        decision = decision + 1;
        if (!pd) begin
            overdrive = inp - inn - offset_at((inp + inn) / 2.0);
            wait_ns   = delay_ns(overdrive);
            if (wait_ns < HALF_PERIOD_NS)
                resolve(decision, overdrive > 0.0, wait_ns);
        end
    end

    // power-down
    always @(pd) begin
        if (pd) begin
            decision = decision + 1;
            out = 1'b0;
        end
    end

endmodule
