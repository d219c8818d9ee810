`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real ClockPeriod  = 190.0;
    localparam int  PeriodClocks = 526;
    localparam int  MaxPrinted   = 100;

    // clocks from the release of rst_n to period 0
    localparam int StartClocks = 2;

    // output order of the known masks
    localparam int Init = 9, Step = 8, Strobe = 7, PreUp = 6, PreDn = 5, Share = 4, Gear = 3,
                   Vreset = 2, Ready = 1, Sleep = 0;
    localparam logic [9:0] All = '1;

    logic clk;
    logic rst_n;
    logic warm;
    logic pd;
    logic hold;
    logic decision;
    wire  init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .warm(warm), .pd(pd), .hold(hold), .decision(decision),
        .init(init), .step(step), .strobe(strobe), .pre_up(pre_up), .pre_dn(pre_dn),
        .share(share), .gear(gear), .vreset(vreset), .ready(ready), .sleep(sleep)
    );

    wire [9:0] outputs = {init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            Init: return "init";
            Step: return "step";
            Strobe: return "strobe";
            PreUp: return "pre_up";
            PreDn: return "pre_dn";
            Share: return "share";
            Gear: return "gear";
            Vreset: return "vreset";
            Ready: return "ready";
            default: return "sleep";
        endcase
    endfunction

    int    unknown = 0;
    int    checks = 0;
    string phase = "start";
    int    slot = 0;
    int    period = 0;
    int    waiting = 0;
    int    seed = 7;

    task automatic check_known(input logic [9:0] must_know);
        checks++;
        for (int i = 0; i < $bits(must_know); i++)
            if (must_know[i] && (outputs[i] === 1'bx || outputs[i] === 1'bz)) begin
                unknown++;
                if (unknown <= MaxPrinted)
                    $display("UNKNOWN %s period %0d slot %0d: %s is %b", phase, period, slot,
                             output_name(i), outputs[i]);
            end
    endtask

    task automatic clock_cycle();
        #(ClockPeriod / 2.0) clk = 1'b1;
        #(ClockPeriod / 2.0) clk = 1'b0;
    endtask

    // clocks and periods since period 0 began, for the masks
    task automatic advance();
        if (waiting > 0) begin
            waiting--;
        end else if (slot == PeriodClocks - 1) begin
            slot = 0;
            period++;
        end else begin
            slot++;
        end
    endtask

    // reset with arbitrary clock and inputs, then release 40 ns after a falling edge
    task automatic reset_from_noise(input string name, input int clocks);
        phase = name;
        rst_n = 1'b0;
        #1 check_known(All);
        for (int i = 0; i < clocks; i++) begin
            warm     = $random(seed);
            pd       = $random(seed);
            hold     = $random(seed);
            decision = $random(seed);
            clock_cycle();
            check_known(All);
        end
        slot    = 0;
        period  = 0;
        waiting = StartClocks;
    endtask

    // decision and hold arbitrary at every clock, pd too if asked, checked at every falling edge
    task automatic run_driven(input int periods, input logic pd_driven);
        for (int i = 0; i < periods * PeriodClocks; i++) begin
            decision = $random(seed);
            hold     = $random(seed);
            if (pd_driven) pd = $random(seed);
            clock_cycle();
            advance();
            check_known(All);
        end
    endtask

    // inputs held unknown; only outputs that cannot depend on them must be known
    task automatic run_unknown(input int periods, input logic warm_known);
        logic [9:0] must_know;
        for (int i = 0; i < periods * PeriodClocks; i++) begin
            clock_cycle();
            advance();
            must_know = '0;
            must_know[Sleep]  = 1'b1;
            must_know[Init]   = 1'b1;
            must_know[Step]   = 1'b1;
            must_know[Strobe] = 1'b1;
            must_know[Share]  = 1'b1;
            must_know[PreUp]  = slot != 522;
            must_know[PreDn]  = slot != 522;
            if (warm_known) begin
                must_know[Vreset] = 1'b1;
                must_know[Ready]  = 1'b1;
                must_know[Gear]   = period < 64 || (period == 64 && slot < 522);
            end
            check_known(must_know);
        end
    endtask

    initial begin
        // every input unknown before the first reset
        clk      = 1'bx;
        rst_n    = 1'bx;
        warm     = 1'bx;
        pd       = 1'bx;
        hold     = 1'bx;
        decision = 1'bx;
        #100;

        // reset while the clock and the straps are still unknown
        phase = "unknown clock";
        rst_n = 1'b0;
        #1 check_known(All);
        #50 clk = 1'b0;
        check_known(All);

        // cold start, through the gear change and ready
        reset_from_noise("cold", 5);
        warm = 1'b0;
        pd   = 1'b0;
        #40 rst_n = 1'b1;
        run_driven(131, 1'b0);

        // warm start
        rst_n = 1'bx;
        #10;
        reset_from_noise("warm", 4);
        warm = 1'b1;
        pd   = 1'b0;
        #40 rst_n = 1'b1;
        run_driven(12, 1'b0);

        // pd high at the release, then arbitrary at every clock
        reset_from_noise("pd at reset", 3);
        pd = 1'b1;
        #40 rst_n = 1'b1;
        run_driven(1, 1'b0);
        phase = "pd driven";
        run_driven(12, 1'b1);

        // warm and decision left unknown
        reset_from_noise("strap and decision unknown", 3);
        warm     = 1'bx;
        pd       = 1'b0;
        hold     = 1'b0;
        decision = 1'bx;
        #40 rst_n = 1'b1;
        run_unknown(3, 1'b0);

        // cold start with the decision left unknown, and hold too until ready
        reset_from_noise("decision unknown", 3);
        warm     = 1'b0;
        pd       = 1'b0;
        hold     = 1'bx;
        decision = 1'bx;
        #40 rst_n = 1'b1;
        run_unknown(127, 1'b1);
        hold = 1'b0;
        run_unknown(4, 1'b1);

        if (checks == 0) $fatal(1, "no output was checked");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
