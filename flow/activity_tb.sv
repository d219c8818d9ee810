`timescale 1ns / 1ps

module activity_tb;

    localparam real ClockPeriod  = 190.0;
    localparam int  PeriodClocks = 526;

    // whole periods of a settled loop after ready, or as many clocks in power-down
    localparam int FirstPeriod = 10;
    localparam int Periods     = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic warm = 1'b1;
    logic pd = 1'b0;
    logic hold = 1'b0;
    logic decision = 1'b0;
    wire  init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .warm(warm), .pd(pd), .hold(hold), .decision(decision),
        .init(init), .step(step), .strobe(strobe), .pre_up(pre_up), .pre_dn(pre_dn),
        .share(share), .gear(gear), .vreset(vreset), .ready(ready), .sleep(sleep)
    );

    always #(ClockPeriod / 2.0) clk = ~clk;

    // a settled loop reverses its decision at every strobe
    always @(posedge strobe) decision <= #3 !decision;

    string file;
    logic  asleep;
    int    periods_seen = 0;

    always @(posedge init) if (rst_n) periods_seen++;

    initial begin
        #((FirstPeriod + Periods + 2) * PeriodClocks * ClockPeriod);
        $fatal(1, "the stretch did not end in time");
    end

    initial begin
        if (!$value$plusargs("vcd=%s", file)) $fatal(1, "no +vcd=FILE given");
        asleep = $test$plusargs("sleep");
        pd     = asleep;
        repeat (3) @(negedge clk);
        #40 rst_n = 1'b1;

        // the stretch starts and ends on a falling clock edge, so that it spans whole clocks
        if (asleep) begin
            repeat (PeriodClocks) @(negedge clk);
            if (sleep !== 1'b1) $fatal(1, "sleep is not high with pd held from reset");
        end else begin
            wait (periods_seen == FirstPeriod);
            @(negedge clk);
            if (ready !== 1'b1 || sleep !== 1'b0) $fatal(1, "the loop is not running after ready");
        end
        $dumpfile(file);
        $dumpvars(0, dut);
        repeat (Periods * PeriodClocks) @(negedge clk);
        if (!asleep && (ready !== 1'b1 || sleep !== 1'b0)) $fatal(1, "the loop left its run");
        if (asleep && sleep !== 1'b1) $fatal(1, "sleep fell");
        $dumpflush;
        $finish;
    end

endmodule
