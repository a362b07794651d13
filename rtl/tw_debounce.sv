// ----------------------------------------------------------------------------
// tw_debounce.sv   loss-of-signal debounce of HI and LO
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_debounce (
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] sel_hi,
    input  logic [2:0] sel_lo,
    input  logic       hi,
    input  logic       lo,
    output logic       los
);

    localparam int unsigned RUN_LENGTH  = 8;     // consecutive decisions to toggle LOS
    localparam int unsigned SETTLE_SKIP = 11;    // falling edges that hold the count after the release
    localparam int unsigned SELECT_SKIP = 3;     // decisions ignored after a select change

    localparam int unsigned SETTLE_BITS = $clog2(SETTLE_SKIP + 1);
    localparam int unsigned SELECT_BITS = (SELECT_SKIP > 0) ? $clog2(SELECT_SKIP + 1) : 1;

    logic                   release_meta;
    logic                   released;
    logic [SETTLE_BITS-1:0] settle;

    logic [5:0]             select_meta;
    logic [5:0]             select_sync;
    logic                   select_moved;
    logic [SELECT_BITS-1:0] select_hold;
    logic                   ignored;

    logic [1:0]             hi_delay;
    logic [1:0]             lo_delay;
    logic [2:0]             count;
    logic                   set_by_pd;

    logic below_lo;
    logic in_window;
    logic toward_clear;
    logic toward_toggle;

    logic clk_n;
    logic clock_enable;
    logic gated_clk;

    // decision classes
    // HI with LO counts as above HI.
    assign below_lo  = lo_delay[1] & ~hi_delay[1];
    assign in_window = ~lo_delay[1] & ~hi_delay[1];

    // A LOS that PD set is cleared by any decision that is not below LO, so
    // that an input above HI at the release can clear it. The first counted
    // decision below LO hands it to the input, whose LOS only the window
    // clears.
    assign toward_clear  = set_by_pd ? ~below_lo : in_window;
    assign toward_toggle = los ? toward_clear : below_lo;

    // select changes
    // The selects pass two synchroniser stages and HI and LO the same two,
    // so the decision that meets a detected change is the one in progress
    // when the select moved, or the first one after it. That decision and
    // SELECT_SKIP more are ignored, which covers SELECT_SKIP decisions after
    // the change wherever it falls against the clock. The change is taken
    // between the two stages, where the first has had a period to resolve,
    // which saves a third row of six flops.
    assign ignored = select_moved || select_hold != '0;

    // clock gate
    // HI and LO change just after the rising edge and are held until the next
    // one, so every flop here takes the falling edge, in the middle of the
    // valid window, as the rising edge of the inverted clock behind the kit's
    // gate. The gate passes only the edges at which some flop would change,
    // so a steady stretch clocks no flop.
    // PD holds the inverted clock high, so that a running CLK moves nothing
    // behind it. The one edge that this can pass, when PD rises while CLK is
    // high, finds every flop in reset, and the release passes none.
    // The selects reach the enable unsynchronised. A change at the closing
    // edge of the gate's latch can shorten the gated edge only when no other
    // term holds the enable, and then only the first synchroniser stage has
    // a D unlike its Q.
    assign clk_n = !clk || pd;

    assign clock_enable =
        settle != SETTLE_BITS'(SETTLE_SKIP)
        || {sel_hi, sel_lo} != select_meta || select_meta != select_sync || ignored
        || hi != hi_delay[0] || hi_delay[0] != hi_delay[1]
        || lo != lo_delay[0] || lo_delay[0] != lo_delay[1]
        || toward_toggle || count != '0 || (below_lo && set_by_pd);

    sg13g2_lgcp_1 clock_gate (
        .CLK(clk_n), .GATE(clock_enable), .GCLK(gated_clk)
    );

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
            settle       <= '0;
            select_meta  <= '0;
            select_sync  <= '0;
            select_moved <= 1'b0;
            select_hold  <= '0;
            hi_delay     <= '0;
            lo_delay     <= '0;
            count        <= '0;
            set_by_pd    <= 1'b1;
            los          <= 1'b1;
        end else begin
            // synchronisers and decision delay
            release_meta <= 1'b1;
            released     <= release_meta;
            select_meta  <= {sel_hi, sel_lo};
            select_sync  <= select_meta;
            select_moved <= select_meta != select_sync;
            hi_delay     <= {hi_delay[0], hi};
            lo_delay     <= {lo_delay[0], lo};

            if (select_moved)
                select_hold <= SELECT_BITS'(SELECT_SKIP);
            else if (select_hold != '0)
                select_hold <= select_hold - 1'b1;

            // count
            // The first SETTLE_SKIP falling edges after the synchronised
            // release clear the count while the bias settles, so the eleventh
            // decision after the release is the first counted, or the twelfth
            // when PD falls while CLK is low. An ignored decision after a
            // select change leaves the count as it is.
            if (!released) begin
                count <= '0;
            end else if (settle != SETTLE_BITS'(SETTLE_SKIP)) begin
                settle <= settle + 1'b1;
                count  <= '0;
            end else if (ignored) begin
                count <= count;
            end else if (toward_toggle) begin
                if (count == 3'(RUN_LENGTH - 1)) begin
                    count     <= '0;
                    los       <= ~los;
                    set_by_pd <= 1'b0;
                end else begin
                    count <= count + 3'd1;
                end
            end else begin
                count <= '0;
                if (below_lo)
                    set_by_pd <= 1'b0;
            end
        end
    end

endmodule
