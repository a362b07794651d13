// ----------------------------------------------------------------------------
// tw_debounce_reference.sv   expected LOS from the decision stream
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_debounce_reference #(
    parameter string NAME          = "debounce",
    parameter int    RUN           = 8,     // decisions that toggle LOS
    parameter int    IGNORED_EDGES = 11     // falling edges after the release
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] outcome,        // possible (HI, LO) of the last decision, bit 2*HI+LO
    input  logic       judge_outputs,  // HI and LO of this decision are checked
    input  logic       hi,
    input  logic       lo,
    input  logic       los
);

    // Each bit of states is one (LOS, count) pair that the debounce may hold,
    // bit 8*LOS+count. A decision inside the guard band widens the set and
    // a clear decision narrows it again.
    localparam logic [15:0] RESET_STATE = 16'h0100;

    logic [15:0] states        = '0;
    int          ignored_left  = IGNORED_EDGES;
    logic        started       = 1'b0;
    logic        last_expected = 1'b1;
    realtime     last_fall     = -1.0;
    realtime     last_pd_rise  = -1.0;

    int judged_los        = 0;
    int judged_decisions  = 0;
    int failures          = 0;
    int asserts           = 0;
    int clears            = 0;
    int hi_inside_count   = 0;
    int both_inside_count = 0;
    int release_checks    = 0;

    // table
    function automatic logic [15:0] advance(input logic [15:0] from, input logic [3:0] possible);
        logic [15:0] to;
        int          count;
        logic        asserted;
        to = '0;
        for (int index = 0; index < 16; index++) begin
            if (!from[index])
                continue;
            asserted = index[3];
            count    = index % 8;
            for (int decision = 0; decision < 4; decision++) begin
                if (!possible[decision])
                    continue;
                if (decision[1]) begin
                    // above HI, and HI with LO, clear the count and keep LOS
                    to[8 * asserted] = 1'b1;
                end else if (decision[0] != asserted) begin
                    // below LO while clear, or inside the window while set
                    if (count + 1 == RUN)
                        to[8 * !asserted] = 1'b1;
                    else
                        to[8 * asserted + count + 1] = 1'b1;
                end else begin
                    to[8 * asserted] = 1'b1;
                end
            end
        end
        return to;
    endfunction

    function automatic logic known(input logic [15:0] set);
        return set != '0 && (set[15:8] == '0 || set[7:0] == '0);
    endfunction

    function automatic logic level(input logic [15:0] set);
        return set[15:8] != '0;
    endfunction

    // no state of the set has a count of zero
    function automatic logic counting(input logic [15:0] set);
        return set != '0 && (set & 16'h0101) == '0;
    endfunction

    task automatic fail(input string text);
        failures++;
        $fdisplay(32'h8000_0002, "FAIL %s at %0.3f ns: %s", NAME, $realtime, text);
    endtask

    // power-down
    always @(posedge pd) begin
        last_pd_rise = $realtime;
        states       = RESET_STATE;
        ignored_left = IGNORED_EDGES;
        started      = 1'b1;
    end

    // sampling edge
    always @(negedge clk) begin
        last_fall = $realtime;

        // HI and LO are not required to be right until the debounce counts
        if (judge_outputs && started && (pd || ($onehot(outcome) && ignored_left == 0))) begin
            judged_decisions++;
            if (hi !== (!pd && (outcome[3] | outcome[2])) || lo !== (!pd && (outcome[3] | outcome[1])))
                fail($sformatf("HI, LO = %b, %b where the input gives %b, %b", hi, lo,
                               !pd && (outcome[3] | outcome[2]), !pd && (outcome[3] | outcome[1])));
        end

        if (pd) begin
            states       = RESET_STATE;
            ignored_left = IGNORED_EDGES;
            started      = 1'b1;
        end else if (ignored_left > 0) begin
            ignored_left--;
            states = RESET_STATE;
        end else if (started) begin
            if (outcome == '0)
                fail("no possible decision given");
            if (outcome == 4'b0100 && counting(states))
                hi_inside_count++;
            if (outcome == 4'b1000 && counting(states))
                both_inside_count++;
            states = advance(states, outcome);
        end

        if (started && known(states) && level(states) != last_expected) begin
            if (level(states))
                asserts++;
            else
                clears++;
            last_expected = level(states);
        end
    end

    // LOS is read half a period after it may change
    always @(posedge clk) begin
        if (started && known(states)) begin
            judged_los++;
            if (!pd && ignored_left > 0)
                release_checks++;
            if (los !== level(states))
                fail($sformatf("LOS = %b where the decisions give %b", los, level(states)));
        end
    end

    // LOS moves only at a falling edge of CLK or when PD rises
    always @(los) begin
        if (started && $realtime != last_fall && $realtime != last_pd_rise)
            fail($sformatf("LOS changed to %b away from a falling edge of CLK", los));
    end

endmodule
