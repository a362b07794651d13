// ----------------------------------------------------------------------------
// tw_debounce_reference.sv   expected LOS from the decision stream
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_debounce_reference #(
    parameter string NAME          = "debounce",
    parameter int    RUN           = 8,     // decisions that toggle LOS
    parameter int    IGNORED_EDGES = 11,    // falling edges after the release
    parameter int    SELECT_SKIP   = 3,     // decisions ignored after the one in progress at a select change
    parameter int    INVALID       = 2,     // decisions declared invalid after a select change
    parameter real   PERIOD_NS     = 20.0,
    parameter int    LATENCY       = 2      // periods from a decision's falling edge to LOS
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] sel_hi,
    input  logic [2:0] sel_lo,
    input  logic [3:0] outcome,        // possible (HI, LO) of the last decision, bit 2*HI+LO
    input  logic [1:0] judge_outputs,  // HI (bit 1) and LO (bit 0) of this decision are checked
    input  logic       hi,
    input  logic       lo,
    input  logic       los
);

    // Each bit of states is one (mode, count) pair that the debounce may
    // hold, bit 8*mode+count. Mode 0 is LOS clear, 1 LOS set by the input and
    // 2 LOS set by PD. A decision inside the guard band widens the set and a
    // clear decision narrows it again.
    localparam int          MODES       = 3;
    localparam logic [23:0] RESET_STATE = 24'h01_0000;

    logic [23:0] states        = '0;
    logic [23:0] history [LATENCY + 1];
    int          ignored_left  = IGNORED_EDGES;
    logic        started       = 1'b0;
    logic        last_expected = 1'b1;
    realtime     last_fall     = -1.0;
    realtime     last_pd_rise  = -1.0;
    realtime     last_select   = -1.0e9;
    realtime     last_rise     = -1.0e9;
    realtime     falls [SELECT_SKIP + 2];

    int judged_los        = 0;
    int judged_decisions  = 0;
    int failures          = 0;
    int asserts           = 0;
    int clears            = 0;
    int hi_inside_count   = 0;
    int both_inside_count = 0;
    int release_checks    = 0;
    int select_inside     = 0;
    int pd_clears_on_hi   = 0;
    int invalid_checks    = 0;

    initial begin
        foreach (history[index])
            history[index] = '0;
        foreach (falls[index])
            falls[index] = -1.0e9;
    end

    // table
    function automatic logic [23:0] advance(input logic [23:0] from, input logic [3:0] possible);
        logic [23:0] to;
        int          mode;
        int          count;
        logic        toward;
        to = '0;
        for (int index = 0; index < 8 * MODES; index++) begin
            if (!from[index])
                continue;
            mode  = index / 8;
            count = index % 8;
            for (int decision = 0; decision < 4; decision++) begin
                if (!possible[decision])
                    continue;
                // above HI and HI with LO count only towards clearing a LOS
                // that PD set, and a decision below LO only towards setting.
                // Below LO, a LOS that PD set becomes one that the input set.
                case (mode)
                    0:       toward = decision == 1;
                    1:       toward = decision == 0;
                    default: toward = decision != 1;
                endcase
                if (!toward)
                    to[(mode == 2 && decision == 1) ? 8 : 8 * mode] = 1'b1;
                else if (count + 1 < RUN)
                    to[8 * mode + count + 1] = 1'b1;
                else
                    to[(mode == 0) ? 8 : 0] = 1'b1;
            end
        end
        return to;
    endfunction

    function automatic logic known(input logic [23:0] set);
        return set != '0 && (set[23:8] == '0 || set[7:0] == '0);
    endfunction

    function automatic logic level(input logic [23:0] set);
        return set[23:8] != '0;
    endfunction

    // no state of the set has a count of zero
    function automatic logic counting(input logic [23:0] set);
        return set != '0 && (set & 24'h01_0101) == '0;
    endfunction

    task automatic fail(input string text);
        failures++;
        $fdisplay(32'h8000_0002, "FAIL %s at %0.3f ns: %s", NAME, $realtime, text);
    endtask

    task automatic reset_all();
        states = RESET_STATE;
        foreach (history[index])
            history[index] = RESET_STATE;
        ignored_left = IGNORED_EDGES;
        started      = 1'b1;
    endtask

    // power-down and selects
    always @(posedge pd) begin
        last_pd_rise = $realtime;
        reset_all();
    end

    always @(sel_hi or sel_lo)
        last_select = $realtime;

    // sampling edge
    always @(negedge clk) begin
        logic hi_known;
        logic lo_known;
        logic ignored;

        last_fall = $realtime;
        for (int index = SELECT_SKIP + 1; index > 0; index--)
            falls[index] = falls[index - 1];
        falls[0] = $realtime;

        // A select change after the falling edge SELECT_SKIP + 1 edges back
        // makes this decision one that the debounce ignores. That is the
        // decision in progress at the change and the SELECT_SKIP after it.
        ignored = last_select > falls[SELECT_SKIP + 1];

        // Every decision that the datasheet declares invalid, one of the
        // first INVALID after a change, must fall inside that window.
        if (started && !pd && ignored_left == 0 && last_select < last_rise
                && last_rise - last_select < INVALID * PERIOD_NS) begin
            invalid_checks++;
            if (!ignored)
                fail($sformatf("decision %0.3f ns after a select change is declared invalid but counted",
                               last_rise - last_select));
        end

        // HI and LO are not required to be right until the debounce counts
        hi_known = (outcome[3] | outcome[2]) != (outcome[1] | outcome[0]);
        lo_known = (outcome[3] | outcome[1]) != (outcome[2] | outcome[0]);
        if (started && (pd || ignored_left == 0)) begin
            if (judge_outputs[1] && hi_known) begin
                judged_decisions++;
                if (hi !== (!pd && (outcome[3] | outcome[2])))
                    fail($sformatf("HI = %b where the input gives %b", hi, !pd && (outcome[3] | outcome[2])));
            end
            if (judge_outputs[0] && lo_known) begin
                judged_decisions++;
                if (lo !== (!pd && (outcome[3] | outcome[1])))
                    fail($sformatf("LO = %b where the input gives %b", lo, !pd && (outcome[3] | outcome[1])));
            end
        end

        for (int index = LATENCY; index > 0; index--)
            history[index] = history[index - 1];
        if (pd) begin
            reset_all();
        end else if (ignored_left > 0) begin
            ignored_left--;
            states = RESET_STATE;
        end else if (started) begin
            if (outcome == '0)
                fail("no possible decision given");
            if (ignored && counting(states))
                select_inside++;
            if (!ignored && outcome == 4'b0100 && counting(states))
                hi_inside_count++;
            if (!ignored && outcome == 4'b1000 && counting(states))
                both_inside_count++;
            if (!ignored) begin
                if (states == 24'h80_0000 && outcome[2] && !outcome[0])
                    pd_clears_on_hi++;
                states = advance(states, outcome);
            end
        end
        history[0] = states;

        if (started && known(history[LATENCY]) && level(history[LATENCY]) != last_expected) begin
            if (level(history[LATENCY]))
                asserts++;
            else
                clears++;
            last_expected = level(history[LATENCY]);
        end
    end

    // LOS is read half a period after it may change
    always @(posedge clk) begin
        last_rise = $realtime;
        if (started && known(history[LATENCY])) begin
            judged_los++;
            if (!pd && ignored_left > 0)
                release_checks++;
            if (los !== level(history[LATENCY]))
                fail($sformatf("LOS = %b where the decisions give %b", los, level(history[LATENCY])));
        end
    end

    // LOS moves only at a falling edge of CLK or when PD rises
    always @(los) begin
        if (started && $realtime != last_fall && $realtime != last_pd_rise)
            fail($sformatf("LOS changed to %b away from a falling edge of CLK", los));
    end

endmodule
