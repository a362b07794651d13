// ----------------------------------------------------------------------------
// tw_logic_tb.sv   self-checking debounce bench around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_logic_tb;

    localparam real PERIOD_NS      = 20.0;
    localparam real STEP_NS        = 2.5;      // eight input steps a period
    localparam int  STEPS          = 8;
    localparam real LOAD_OHM       = 2000.0;
    localparam real GUARD_V        = 0.008;
    localparam int  SELECT_SKIP    = 3;        // decisions that the debounce ignores after a change
    localparam int  INVALID        = 2;        // invalid decisions of both channels after a change
    localparam int  VREF_SETTLE    = 3;        // periods after a step of VREF

    // A run that judges fewer than these is void, so that a shortened or
    // broken stimulus cannot pass.
    localparam int MIN_JUDGED_LOS       = 15000;
    localparam int MIN_JUDGED_DECISIONS = 15000;    // HI and LO counted apart
    localparam int MIN_ASSERTS          = 100;
    localparam int MIN_CLEARS           = 100;
    localparam int MIN_HI_INSIDE_COUNT  = 14;
    localparam int MIN_BOTH_INSIDE      = 14;
    localparam int MIN_RELEASE_CHECKS   = 50;
    localparam int MIN_SELECT_INSIDE    = 40;
    localparam int MIN_INVALID_CHECKS   = 80;
    localparam int MIN_PD_CLEARS_ON_HI  = 3;

    // ------------------------------------------------------------ clock
    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------ model
    real        vin;
    real        vref;
    logic       pd;
    logic [2:0] sel_hi;
    logic [2:0] sel_lo;
    logic       hi;
    logic       lo;
    logic       los;

    tw_window_model dut (
        .vin(vin), .vref(vref), .clk(clk), .pd(pd), .sel_hi(sel_hi), .sel_lo(sel_lo),
        .hi(hi), .lo(lo), .los(los)
    );

    // ------------------------------------------------------------ stimulus state
    real     photocurrent_ua = 0.0;
    int      noise_na        = 0;
    int      noise_seed      = 17;
    int      step_count      = 0;
    realtime vref_moved      = -1.0e9;
    realtime select_moved    = -1.0e9;
    logic    forced          = 1'b0;
    logic    forced_hi       = 1'b0;
    logic    forced_lo       = 1'b0;

    task automatic update_vin();
        real noise_ua;
        noise_ua = (noise_na > 0) ? $dist_normal(noise_seed, 0, noise_na) / 1000.0 : 0.0;
        vin = (photocurrent_ua + noise_ua) * 1.0e-6 * LOAD_OHM;
        if (vin < 0.0)
            vin = 0.0;
    endtask

    // Input steps fall 1.25 ns off every clock edge. Phase 3 is 1.25 ns
    // before a rising edge, phase 5 inside the high half and phase 1 inside
    // the low half.
    task automatic steps(input int count);
        repeat (count) begin
            #(STEP_NS);
            step_count++;
            update_vin();
        end
    endtask

    task automatic align(input int phase);
        while (step_count % STEPS != phase)
            steps(1);
    endtask

    task automatic hold(input real current_ua, input int periods);
        photocurrent_ua = current_ua;
        steps(STEPS * periods);
    endtask

    task automatic fade(input real from_ua, input real to_ua, input real tau_periods, input int periods);
        for (int index = 0; index < STEPS * periods; index++) begin
            photocurrent_ua = to_ua + (from_ua - to_ua) * $exp(-index / (STEPS * tau_periods));
            steps(1);
        end
    endtask

    task automatic select(input int code_hi, input int code_lo);
        if (sel_hi !== code_hi[2:0] || sel_lo !== code_lo[2:0])
            select_moved = $realtime;
        sel_hi = code_hi[2:0];
        sel_lo = code_lo[2:0];
    endtask

    // A change in the last nanosecond before the falling edge, where the
    // debounce samples the selects, off the grid of input steps.
    task automatic select_before_sampling(input int code_hi, input int code_lo);
        align(7);
        fork
            begin
                #(STEP_NS / 2.0 + 0.75);
                select(code_hi, code_lo);
            end
        join_none
    endtask

    task automatic set_vref(input real volts);
        vref       = volts;
        vref_moved = $realtime;
    endtask

    // The channel outputs are forced from 1.25 ns before a rising edge, and
    // released at the same phase, so that the model's next decision
    // overwrites the forced value before the debounce samples it.
    task automatic force_channels(input logic value_hi, input logic value_lo, input int decisions);
        align(3);
        forced_hi = value_hi;
        forced_lo = value_lo;
        forced    = 1'b1;
        force dut.channel_hi.out = forced_hi;
        force dut.channel_lo.out = forced_lo;
        steps(STEPS * decisions);
        release dut.channel_hi.out;
        release dut.channel_lo.out;
        forced = 1'b0;
    endtask

    task automatic power_down(input int periods, input int release_phase);
        pd = 1'b1;
        steps(STEPS * periods);
        align(release_phase);
        pd = 1'b0;
    endtask

    // ------------------------------------------------------------ expected decisions
    // The possible (HI, LO) of each decision come from VIN against the
    // nominal thresholds. Inside the guard band both answers are possible,
    // and so is either answer of both channels for the INVALID decisions
    // after a select change and for three periods after a step of VREF.
    function automatic logic [1:0] possible(input real volts, input real threshold, input logic above);
        if (volts > threshold + GUARD_V)
            return above ? 2'b10 : 2'b01;
        if (volts < threshold - GUARD_V)
            return above ? 2'b01 : 2'b10;
        return 2'b11;
    endfunction

    logic [3:0] model_outcome = 4'b0001;
    logic [1:0] model_judge   = 2'b00;

    always @(posedge clk) begin
        real        threshold_hi;
        real        threshold_lo;
        logic [1:0] hi_values;
        logic [1:0] lo_values;
        threshold_hi = vref * (9 + sel_hi) / 16.0;
        threshold_lo = vref * (1 + sel_lo) / 16.0;
        hi_values    = possible(vin, threshold_hi, 1'b1);
        lo_values    = possible(vin, threshold_lo, 1'b0);
        if ($realtime - vref_moved < VREF_SETTLE * PERIOD_NS) begin
            hi_values = 2'b11;
            lo_values = 2'b11;
        end
        if ($realtime - select_moved < INVALID * PERIOD_NS) begin
            hi_values = 2'b11;
            lo_values = 2'b11;
        end
        if (pd) begin
            model_outcome <= 4'b0001;
            model_judge   <= 2'b11;
        end else if (forced) begin
            model_outcome <= 4'b0001 << {forced_hi, forced_lo};
            model_judge   <= 2'b00;
        end else begin
            for (int index = 0; index < 4; index++)
                model_outcome[index] <= hi_values[index / 2] & lo_values[index % 2];
            model_judge <= {$countones(hi_values) == 1, $countones(lo_values) == 1};
        end
    end

    tw_debounce_reference #(.NAME("model"), .SELECT_SKIP(SELECT_SKIP), .INVALID(INVALID)) model_reference (
        .clk(clk), .pd(pd), .sel_hi(sel_hi), .sel_lo(sel_lo), .outcome(model_outcome),
        .judge_outputs(model_judge), .hi(hi), .lo(lo), .los(los)
    );

    // ------------------------------------------------------------ direct debounce
    // A second debounce takes a seeded stream of decisions straight from the
    // bench, with runs of one to twelve of each kind and HI with LO among
    // them, which the model's thresholds never give, and select changes at
    // every phase of the clock.
    logic       direct_pd      = 1'b0;
    logic       direct_hi      = 1'b0;
    logic       direct_lo      = 1'b0;
    logic [2:0] direct_sel_hi  = 3'd3;
    logic [2:0] direct_sel_lo  = 3'd3;
    logic       direct_los;
    logic [3:0] direct_outcome = 4'b0001;
    int         direct_seed    = 5;

    tw_debounce direct (
        .clk(clk), .pd(direct_pd), .sel_hi(direct_sel_hi), .sel_lo(direct_sel_lo),
        .hi(direct_hi), .lo(direct_lo), .los(direct_los)
    );

    tw_debounce_reference #(.NAME("direct"), .SELECT_SKIP(SELECT_SKIP), .INVALID(INVALID)) direct_reference (
        .clk(clk), .pd(direct_pd), .sel_hi(direct_sel_hi), .sel_lo(direct_sel_lo),
        .outcome(direct_outcome), .judge_outputs(2'b00),
        .hi(direct_hi), .lo(direct_lo), .los(direct_los)
    );

    // Select changes fall 1.25 ns to 18.75 ns after a rising edge, never on
    // a falling edge, where the synchroniser may take either value.
    task automatic direct_select();
        int phase;
        phase = $dist_uniform(direct_seed, 0, 7);
        fork
            begin
                #(2.5 * phase);
                if ($dist_uniform(direct_seed, 0, 1))
                    direct_sel_hi = direct_sel_hi + 3'd1;
                else
                    direct_sel_lo = direct_sel_lo - 3'd1;
            end
        join_none
    endtask

    task automatic direct_stream(input int decisions);
        int kind;
        int run;
        int done;
        done = 0;
        while (done < decisions) begin
            kind = $dist_uniform(direct_seed, 0, 19);
            kind = (kind < 7) ? 1 : (kind < 14) ? 0 : (kind < 17) ? 2 : 3;
            run  = $dist_uniform(direct_seed, 1, 12);
            repeat (run) begin
                @(posedge clk);
                #1.25;
                {direct_hi, direct_lo} = kind[1:0];
                direct_outcome         = 4'b0001 << kind;
                if ($dist_uniform(direct_seed, 0, 29) == 0)
                    direct_select();
                if ($dist_uniform(direct_seed, 0, 399) == 0) begin
                    #5.0 direct_pd = 1'b1;
                    repeat (2) @(posedge clk);
                    #(1.25 + 2.5 * $dist_uniform(direct_seed, 0, 6)) direct_pd = 1'b0;
                end
            end
            done += run;
        end
    endtask

    // ------------------------------------------------------------ records
    // phases 1.25 ns before and after each clock edge
    function automatic int edge_phase(input int index);
        case (index % 4)
            0:       return 3;
            1:       return 4;
            2:       return 7;
            default: return 0;
        endcase
    endfunction

    // photocurrent above HI, inside the window and dark, in uA
    function automatic real input_level(input int index);
        return (index == 0) ? 450.0 : (index == 1) ? 250.0 : 0.0;
    endfunction

    task automatic long_record(input int fades);
        int seed;
        real floor_ua;
        seed = 23;
        for (int index = 0; index < fades; index++) begin
            floor_ua = $dist_uniform(seed, 0, 200);
            fade(250.0, floor_ua, $dist_uniform(seed, 2, 40), $dist_uniform(seed, 5, 120));
            fade(photocurrent_ua, 250.0, $dist_uniform(seed, 2, 40), $dist_uniform(seed, 20, 100));
        end
    endtask

    task automatic model_records();
        // power-up and a release in the dark with CLK high
        set_vref(1.0);
        select(3, 3);
        power_down(6, 5);
        hold(0.0, 120);

        // light returns, then a slow noisy fade into the dark and back
        fade(0.0, 250.0, 6, 60);
        noise_na = 1500;
        fade(250.0, 0.0, 150, 400);
        fade(0.0, 250.0, 120, 300);
        noise_na = 0;

        // dips of one to nine decisions below LO
        for (int length = 1; length <= 9; length++) begin
            hold(250.0, 20);
            hold(60.0, length);
        end
        hold(250.0, 20);

        // a HI decision inside each count
        for (int position = 1; position <= 7; position++) begin
            hold(0.0, position);
            hold(450.0, 1);
            hold(0.0, 12);
            hold(250.0, position);
            hold(450.0, 1);
            hold(250.0, 12);
        end

        // an in-window or a below-LO decision breaks a run of seven
        repeat (3) begin
            hold(0.0, 7);
            hold(250.0, 1);
        end
        hold(0.0, 12);
        repeat (3) begin
            hold(250.0, 7);
            hold(0.0, 1);
        end
        hold(250.0, 12);

        // HI and LO together, forced on the channel outputs, inside each count
        for (int position = 1; position <= 7; position++) begin
            photocurrent_ua = 0.0;
            force_channels(1'b0, 1'b1, position);
            force_channels(1'b1, 1'b1, 1 + position % 3);
            hold(0.0, 12);
            photocurrent_ua = 250.0;
            force_channels(1'b0, 1'b0, position);
            force_channels(1'b1, 1'b1, 1 + position % 3);
            hold(250.0, 12);
        end

        // a long inverted window, with the input in the dark and in the window
        photocurrent_ua = 0.0;
        force_channels(1'b1, 1'b1, 30);
        hold(0.0, 12);
        photocurrent_ua = 250.0;
        force_channels(1'b1, 1'b1, 30);
        hold(250.0, 12);

        // select changes across a steady input
        hold(150.0, 20);
        select(3, 4);
        hold(150.0, 20);
        select(3, 2);
        hold(150.0, 20);
        hold(350.0, 20);
        select(1, 2);
        hold(350.0, 20);
        select(3, 3);
        hold(350.0, 20);
        select(3, 5);
        hold(150.0, 6);
        select(3, 3);
        hold(150.0, 20);

        // select changes inside each count, 1.25 ns from either clock edge
        hold(250.0, 20);
        for (int position = 1; position <= 7; position++) begin
            hold(60.0, position);
            align(edge_phase(position));
            select(3, 4);
            hold(60.0, 12);
            hold(250.0, position);
            align(edge_phase(position + 1));
            select(4, 4);
            hold(250.0, 12);
            hold(60.0, position);
            align(edge_phase(position + 2));
            select(4, 3);
            hold(60.0, 12);
            hold(250.0, position);
            align(edge_phase(position + 3));
            select(3, 3);
            hold(250.0, 12);
        end

        // select changes in the last nanosecond before the sampling edge,
        // inside each count, with the invalid decisions after them forced to
        // the answer that would break the count
        hold(250.0, 20);
        for (int position = 1; position <= 6; position++) begin
            hold(60.0, position);
            select_before_sampling(3, 4);
            force_channels(1'b0, 1'b0, INVALID);
            hold(60.0, 12);
            hold(250.0, position);
            select_before_sampling(3, 3);
            force_channels(1'b0, 1'b1, INVALID);
            hold(250.0, 12);
        end

        // overload after a loss of signal that the input set keeps LOS
        hold(0.0, 12);
        hold(450.0, 30);
        hold(250.0, 12);

        // PD with the input above HI, in the window and in the dark, before
        // and after the pulse
        for (int prior = 0; prior < 3; prior++) begin
            for (int later = 0; later < 3; later++) begin
                hold(input_level(prior), 20);
                power_down(3, ((prior + later) % 2) ? 1 : 5);
                hold(input_level(later), 30);
            end
        end

        // a LOS that PD set, kept through the dark, cleared by an overload
        power_down(3, 5);
        hold(0.0, 30);
        hold(450.0, 20);
        hold(250.0, 20);

        // PD while LOS is clear, released with CLK low and the input in the window
        hold(250.0, 5);
        align(6);
        power_down(5, 1);
        hold(250.0, 40);

        // in-window decisions inside the release window with the input dark
        photocurrent_ua = 0.0;
        power_down(5, 5);
        force_channels(1'b0, 1'b0, 10);
        hold(0.0, 60);
        power_down(5, 5);
        force_channels(1'b0, 1'b0, 25);
        hold(0.0, 20);
        power_down(5, 1);
        force_channels(1'b0, 1'b0, 25);
        hold(0.0, 20);

        // narrow window at the top of the VREF range
        set_vref(1.15);
        select(0, 7);
        hold(400.0, 20);
        noise_na = 2000;
        fade(400.0, 0.0, 60, 300);
        fade(0.0, 310.0, 40, 200);
        noise_na = 0;

        // lowest taps at the bottom of the VREF range
        set_vref(0.9);
        select(0, 0);
        hold(200.0, 20);
        noise_na = 1000;
        fade(200.0, 0.0, 200, 700);
        fade(0.0, 200.0, 100, 300);
        noise_na = 0;

        // long record of fades of random depth and length
        set_vref(1.0);
        select(3, 3);
        hold(250.0, 20);
        noise_na = 2000;
        long_record(40);
        noise_na = 0;
        hold(250.0, 20);
    endtask

    // ------------------------------------------------------------ run
    int failures;
    int judged_los;
    int judged_decisions;

    initial begin
        // power-up
        #1.25;
        pd = 1'b1;
        update_vin();

        fork
            model_records();
            begin
                direct_pd = 1'b1;
                #35.0 direct_pd = 1'b0;
                direct_stream(5000);
            end
        join

        failures         = model_reference.failures + direct_reference.failures;
        judged_los       = model_reference.judged_los + direct_reference.judged_los;
        judged_decisions = model_reference.judged_decisions;

        $display("model:  %0d LOS values and %0d decisions judged, %0d asserts, %0d clears, %0d HI and %0d HI with LO inside a count, %0d checks in the release window",
                 model_reference.judged_los, model_reference.judged_decisions,
                 model_reference.asserts, model_reference.clears,
                 model_reference.hi_inside_count, model_reference.both_inside_count,
                 model_reference.release_checks);
        $display("direct: %0d LOS values judged, %0d asserts, %0d clears, %0d HI and %0d HI with LO inside a count, %0d checks in the release window",
                 direct_reference.judged_los, direct_reference.asserts, direct_reference.clears,
                 direct_reference.hi_inside_count, direct_reference.both_inside_count,
                 direct_reference.release_checks);
        $display("ignored decisions inside a count after a select change: %0d model, %0d direct; LOS set by PD cleared above HI: %0d model, %0d direct",
                 model_reference.select_inside, direct_reference.select_inside,
                 model_reference.pd_clears_on_hi, direct_reference.pd_clears_on_hi);
        $display("invalid decisions after a select change, each inside the ignored window: %0d model, %0d direct",
                 model_reference.invalid_checks, direct_reference.invalid_checks);

        if (judged_los < MIN_JUDGED_LOS)
            $fatal(1, "only %0d LOS values judged, fewer than %0d", judged_los, MIN_JUDGED_LOS);
        if (judged_decisions < MIN_JUDGED_DECISIONS)
            $fatal(1, "only %0d decisions judged, fewer than %0d", judged_decisions, MIN_JUDGED_DECISIONS);
        if (model_reference.asserts + direct_reference.asserts < MIN_ASSERTS
                || model_reference.clears + direct_reference.clears < MIN_CLEARS
                || model_reference.hi_inside_count < MIN_HI_INSIDE_COUNT
                || model_reference.both_inside_count < MIN_BOTH_INSIDE
                || model_reference.release_checks < MIN_RELEASE_CHECKS
                || model_reference.select_inside < MIN_SELECT_INSIDE
                || direct_reference.select_inside < MIN_SELECT_INSIDE
                || model_reference.invalid_checks < MIN_INVALID_CHECKS
                || direct_reference.invalid_checks < MIN_INVALID_CHECKS
                || model_reference.pd_clears_on_hi < MIN_PD_CLEARS_ON_HI)
            $fatal(1, "a case of the bench was not reached");

        $display("judged_los = %0d", judged_los);
        $display("judged_decisions = %0d", judged_decisions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
