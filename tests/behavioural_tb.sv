`timescale 1ns / 1ps

module behavioural_tb #(
    parameter real OutputStep = 10.0
);

    localparam int MaxPrinted = 20;

    real clock_ns, ramp_ns, limit_ns;
    int  hold_after, held, sleep_clocks, warm_periods, samples;
    real vref_level, vinit_level;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic warm = 1'b0;
    logic pd = 1'b0;
    logic hold = 1'b0;
    logic dvdd = 1'b1;
    logic vdda = 1'b1;
    logic vssa = 1'b0;
    logic ibias = 1'b1;
    real  vref = 0.0;
    real  vinit = 0.0;
    wire  decision;
    real  out;
    wire  init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep;

    sequencer logic_side (
        .clk(clk), .rst_n(rst_n), .warm(warm), .pd(pd), .hold(hold), .decision(decision),
        .init(init), .step(step), .strobe(strobe), .pre_up(pre_up), .pre_dn(pre_dn),
        .share(share), .gear(gear), .vreset(vreset), .ready(ready), .sleep(sleep)
    );

    pendant_ramp #(.OutputStep(OutputStep)) dut (
        .out(out), .vref(vref), .vinit(vinit), .ibias(ibias), .seq_init(init), .seq_step(step),
        .seq_strobe(strobe), .seq_pre_up(pre_up), .seq_pre_dn(pre_dn), .seq_share(share),
        .seq_gear(gear), .seq_vreset(vreset), .seq_sleep(sleep), .decision(decision),
        .dvdd(dvdd), .vdda(vdda), .vssa(vssa)
    );

    task automatic number_argument(input string name, output int value);
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "+%s=N is missing", name);
    endtask

    task automatic real_argument(input string name, output real value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f", value) != 1)
            $fatal(1, "+%s=VALUE is missing", name);
    endtask

    initial begin
        real_argument("clock_ns", clock_ns);
        real_argument("ramp_ns", ramp_ns);
        real_argument("limit_ns", limit_ns);
        real_argument("vref", vref_level);
        real_argument("vinit", vinit_level);
        number_argument("hold_after", hold_after);
        number_argument("held", held);
        number_argument("sleep_clocks", sleep_clocks);
        number_argument("warm_periods", warm_periods);
        number_argument("samples", samples);
        vref = vref_level;
        vinit = vinit_level;
    end

    initial begin
        wait (clock_ns > 0);
        forever #(clock_ns / 2.0) clk = ~clk;
    end

    // outputs known on every clock and at every change
    int unknown = 0;

    task automatic check_known(input string where);
        if ($realtime == 0) return;
        if (^{init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep, decision} === 1'bx
                || out != out || out > 1e30 || out < -1e30) begin
            unknown++;
            if (unknown <= MaxPrinted)
                $display("UNKNOWN at %.3f ns (%s): outputs %b%b%b%b%b%b%b%b%b%b decision %b out %g",
                         $realtime, where, init, step, strobe, pre_up, pre_dn, share, gear, vreset,
                         ready, sleep, decision, out);
        end
    endtask

    always @(negedge clk) check_known("clock");
    always @(out, decision, init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep)
        check_known("change");

    // events for the comparison with the model
    real strobe_level;

    always @(posedge strobe) begin
        strobe_level = out;
        #10;
        $display("strobe %.3f %.15e %b", $realtime - 10, strobe_level, decision);
    end

    always @(posedge share) $display("share %.3f %b", $realtime, gear);
    always @(ready) $display("ready %.3f %b", $realtime, ready);
    always @(sleep) $display("sleep %.3f %b %.15e", $realtime, sleep, out);

    // out at even fractions of each ramp, the first one as the step rises
    always @(posedge step) begin
        #1;
        $display("sample %.3f 0 %.15e", $realtime - 1, out);
        for (int i = 1; i < samples; i++) begin
            #(ramp_ns / samples);
            if (step === 1'b1) $display("sample %.3f %0.6f %.15e", $realtime - 1, real'(i) / samples, out);
        end
    end

    initial begin
        #1;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #40 rst_n = 1'b1;

        wait (ready === 1'b1);
        repeat (hold_after) @(posedge strobe);
        repeat (100) @(posedge clk);
        hold = 1'b1;
        $display("hold %.3f 1", $realtime);

        repeat (held) @(posedge strobe);
        repeat (100) @(posedge clk);
        pd = 1'b1;
        $display("pd %.3f 1", $realtime);
        wait (sleep === 1'b1);
        repeat (sleep_clocks) @(posedge clk);
        $display("asleep %.3f %.15e", $realtime, out);
        hold = 1'b0;
        pd = 1'b0;
        $display("pd %.3f 0", $realtime);

        wait (sleep === 1'b0);
        repeat (warm_periods) @(posedge strobe);
        repeat (20) @(posedge clk);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // a stalled schedule ends the run with a failure instead of running on
    initial begin
        wait (limit_ns > 0);
        #(limit_ns);
        $fatal(1, "the run overran %.0f ns", limit_ns);
    end

endmodule
