// ----------------------------------------------------------------------------
// debounce_cosim.sv   tw_debounce with one-bit ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the ports of the top module in order, one node a port, so
// the selects are split into bits here, most significant first.
module tw_debounce_cosim (
    input  logic clk,
    input  logic pd,
    input  logic sel_hi2,
    input  logic sel_hi1,
    input  logic sel_hi0,
    input  logic sel_lo2,
    input  logic sel_lo1,
    input  logic sel_lo0,
    input  logic hi,
    input  logic lo,
    output logic los
);

    tw_debounce debounce (
        .clk(clk), .pd(pd),
        .sel_hi({sel_hi2, sel_hi1, sel_hi0}), .sel_lo({sel_lo2, sel_lo1, sel_lo0}),
        .hi(hi), .lo(lo), .los(los)
    );

endmodule
