// ----------------------------------------------------------------------------
// tw_debounce.sv   loss-of-signal debounce of HI and LO
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_debounce (
    input  logic clk,
    input  logic pd,
    input  logic hi,
    input  logic lo,
    output logic los
);

    localparam int unsigned RUN_LENGTH  = 8;    // consecutive decisions to toggle LOS
    localparam int unsigned SETTLE_SKIP = 9;    // decisions ignored after the release

    logic       release_meta;
    logic       released;
    logic [3:0] settle;
    logic [2:0] count;

    logic below_lo;
    logic in_window;

    assign below_lo  = lo & ~hi;
    assign in_window = ~lo & ~hi;

    // HI and LO change just after the rising edge and are held until the next
    // one, so every flop here runs on the falling edge, in the middle of the
    // valid window.
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
            settle       <= '0;
            count        <= '0;
            los          <= 1'b1;
        end else begin
            // release synchroniser
            release_meta <= 1'b1;
            released     <= release_meta;

            // The first nine decisions after the synchronised release are
            // ignored while the bias settles. The tenth one is counted.
            if (!released) begin
                count <= '0;
            end else if (settle != SETTLE_SKIP[3:0]) begin
                settle <= settle + 4'd1;
                count  <= '0;
            end else if ((below_lo && !los) || (in_window && los)) begin
                if (count == 3'(RUN_LENGTH - 1)) begin
                    count <= '0;
                    los   <= ~los;
                end else begin
                    count <= count + 3'd1;
                end
            end else begin
                count <= '0;
            end
        end
    end

endmodule
