// ----------------------------------------------------------------------------
// tw_window_model.sv   real-number model of the whole window comparator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_window_model #(
    // tt fit of the model bench, signoff sim on the extracted core
    parameter real T_NS           = 0.09730,
    parameter real VA_V           = 2446.9,
    parameter real FLOOR_NS       = 0.9854,
    parameter real HALF_PERIOD_NS = 10.0,
    parameter real CM_LOW_V       = 0.05,
    parameter real CM_MID_V       = 0.6,
    parameter real CM_HIGH_V      = 1.15,
    parameter real OFFSET_LOW_V   = -0.2539e-3,
    parameter real OFFSET_MID_V   = -0.1758e-3,
    parameter real OFFSET_HIGH_V  = -0.1758e-3
) (
    input  real        vin,
    input  real        vref,
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] sel_hi,
    input  logic [2:0] sel_lo,
    output logic       hi,
    output logic       lo,
    output logic       los
);

    // threshold taps
    // The string has sixteen equal segments. SEL_HI picks taps 9 to 16 and
    // SEL_LO taps 1 to 8, counted from VSS.
    real threshold_hi;
    real threshold_lo;

    assign threshold_hi = vref * (9.0 + sel_hi) / 16.0;
    assign threshold_lo = vref * (1.0 + sel_lo) / 16.0;

    // channels
    // HI is asserted above the HI threshold, LO below the LO threshold.
    tw_channel_model #(
        .T_NS(T_NS), .VA_V(VA_V), .FLOOR_NS(FLOOR_NS), .HALF_PERIOD_NS(HALF_PERIOD_NS),
        .CM_LOW_V(CM_LOW_V), .CM_MID_V(CM_MID_V), .CM_HIGH_V(CM_HIGH_V),
        .OFFSET_LOW_V(OFFSET_LOW_V), .OFFSET_MID_V(OFFSET_MID_V), .OFFSET_HIGH_V(OFFSET_HIGH_V)
    ) channel_hi (
        .inp(vin), .inn(threshold_hi), .clk(clk), .pd(pd), .out(hi)
    );

    tw_channel_model #(
        .T_NS(T_NS), .VA_V(VA_V), .FLOOR_NS(FLOOR_NS), .HALF_PERIOD_NS(HALF_PERIOD_NS),
        .CM_LOW_V(CM_LOW_V), .CM_MID_V(CM_MID_V), .CM_HIGH_V(CM_HIGH_V),
        .OFFSET_LOW_V(OFFSET_LOW_V), .OFFSET_MID_V(OFFSET_MID_V), .OFFSET_HIGH_V(OFFSET_HIGH_V)
    ) channel_lo (
        .inp(threshold_lo), .inn(vin), .clk(clk), .pd(pd), .out(lo)
    );

    // debounce
    tw_debounce debounce (
        .clk(clk), .pd(pd), .sel_hi(sel_hi), .sel_lo(sel_lo), .hi(hi), .lo(lo), .los(los)
    );

endmodule
