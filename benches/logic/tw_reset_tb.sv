// ----------------------------------------------------------------------------
// tw_reset_tb.sv   unknown outputs after power-up and PD
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tw_reset_tb;

    localparam real PERIOD_NS  = 20.0;
    localparam real START_PD   = 2 * PERIOD_NS;    // shortest PD at start-up
    localparam int  MIN_CHECKS = 500;    // per output

    // ------------------------------------------------------------ debounce alone
    // Its clock stands still at power-up, and HI and LO are unknown until PD
    // has been released.
    logic       clk_alone;
    logic       pd_alone;
    logic [2:0] sel_hi_alone = 3'd5;
    logic [2:0] sel_lo_alone = 3'd2;
    logic       hi_alone;
    logic       lo_alone;
    logic       los_alone;

    tw_debounce debounce (
        .clk(clk_alone), .pd(pd_alone), .sel_hi(sel_hi_alone), .sel_lo(sel_lo_alone),
        .hi(hi_alone), .lo(lo_alone), .los(los_alone)
    );

    // ------------------------------------------------------------ whole model
    // The model's clock runs from power-up.
    logic       clk_model = 1'b0;
    real        vin;
    real        vref;
    logic       pd_model;
    logic [2:0] sel_hi;
    logic [2:0] sel_lo;
    logic       hi;
    logic       lo;
    logic       los;

    always #(PERIOD_NS / 2.0) clk_model = ~clk_model;

    tw_window_model model (
        .vin(vin), .vref(vref), .clk(clk_model), .pd(pd_model), .sel_hi(sel_hi), .sel_lo(sel_lo),
        .hi(hi), .lo(lo), .los(los)
    );

    // ------------------------------------------------------------ checks
    // Every output is read every 2.5 ns, off the clock edges, from 1 ns
    // after PD first rises.
    localparam int OUTPUTS = 4;

    logic [OUTPUTS-1:0] armed   = '0;
    logic [OUTPUTS-1:0] unknown = '0;
    int                 checks [OUTPUTS];
    string              names  [OUTPUTS];

    initial begin
        names[0] = "debounce.los";
        names[1] = "model.hi";
        names[2] = "model.lo";
        names[3] = "model.los";
        foreach (checks[index])
            checks[index] = 0;
    end

    always @(posedge pd_alone) #1.0 armed[0] = 1'b1;
    always @(posedge pd_model) #1.0 armed[3:1] = '1;

    initial begin
        #1.25;
        forever begin
            logic [OUTPUTS-1:0] values;
            values = {los, lo, hi, los_alone};
            for (int index = 0; index < OUTPUTS; index++) begin
                if (!armed[index])
                    continue;
                checks[index]++;
                if ($isunknown(values[index]) && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    $fdisplay(32'h8000_0002, "FAIL %s is %b at %0.3f ns", names[index], values[index], $realtime);
                end
            end
            #2.5;
        end
    end

    // ------------------------------------------------------------ debounce stimulus
    task automatic cycles_alone(input int count);
        repeat (2 * count) #(PERIOD_NS / 2.0) clk_alone = ~clk_alone;
    endtask

    // The shortest PD at start-up, two periods, with the clock still
    // standing, then a release with HI and LO unknown for two more periods.
    initial begin
        clk_alone = 1'b0;
        #5.0 pd_alone = 1'b1;
        #(START_PD) pd_alone = 1'b0;
        cycles_alone(2);

        // input dark, then a select change inside the count
        hi_alone = 1'b0;
        lo_alone = 1'b1;
        cycles_alone(15);
        #3.0 sel_lo_alone = 3'd6;
        cycles_alone(15);

        // in the window, then PD again while running
        lo_alone = 1'b0;
        cycles_alone(30);
        #3.0 pd_alone = 1'b1;
        cycles_alone(3);
        pd_alone = 1'b0;
        #7.0 sel_hi_alone = 3'd1;
        cycles_alone(50);
    end

    // ------------------------------------------------------------ model stimulus
    initial begin
        #1.25;
        vin    = 0.0;
        vref   = 1.0;
        sel_hi = 3'd3;
        sel_lo = 3'd3;
        #2.0 pd_model = 1'b1;
        #(START_PD) pd_model = 1'b0;
        #(30 * PERIOD_NS);

        // in the window, above HI, and PD again
        vin = 0.5;
        #(30 * PERIOD_NS);
        vin = 0.9;
        #(10 * PERIOD_NS);
        @(negedge clk_model) #3.0 pd_model = 1'b1;
        #(3 * PERIOD_NS);
        pd_model = 1'b0;
        vin = 0.5;
        #(40 * PERIOD_NS);
    end

    // ------------------------------------------------------------ result
    initial begin
        #(130 * PERIOD_NS);
        for (int index = 0; index < OUTPUTS; index++)
            if (checks[index] < MIN_CHECKS)
                $fatal(1, "%s was read only %0d times, fewer than %0d", names[index], checks[index], MIN_CHECKS);
        $display("%0d outputs read %0d to %0d times each", OUTPUTS, checks[0], checks[3]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
