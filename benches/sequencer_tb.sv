`timescale 1ns / 1ps

module sequencer_tb;

    localparam real ClockPeriod  = 190.0;
    localparam int  PeriodClocks = 526;

    // loop numbers
    localparam real Vdda        = 3.3;
    localparam real Vinit       = 0.25;
    localparam real VrefNominal = 1.25;
    localparam real FineRatio   = 600e-6;
    localparam real CoarseRatio = 18000e-6;
    localparam real GainNominal = 1.0 / 0.74;
    localparam real Window      = 8e-3;

    // the transistor latch sets 1.7 to 3 ns after the strobe rises
    localparam real LatchDelay = 3.0;

    localparam int MaxPrinted = 100;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic warm = 1'b0;
    logic decision = 1'b0;
    wire  init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .warm(warm), .decision(decision),
        .init(init), .step(step), .strobe(strobe), .pre_up(pre_up), .pre_dn(pre_dn),
        .share(share), .gear(gear), .vreset(vreset), .ready(ready)
    );

    always #(ClockPeriod / 2.0) clk = ~clk;

    int    slot = 0;
    int    period = 0;
    int    failures = 0;
    string case_name = "start";

    task automatic fail(input string text);
        failures++;
        if (failures <= MaxPrinted)
            $display("FAIL %s period %0d slot %0d: %s", case_name, period, slot, text);
    endtask

    // clock and period count of the bench, restarted by every reset
    logic armed_expected = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot   <= 0;
            period <= 0;
            armed_expected <= 1'b0;
        end else if (!armed_expected) begin
            armed_expected <= 1'b1;
            slot <= slot + 1;
        end else if (slot == PeriodClocks - 1) begin
            slot   <= 0;
            period <= period + 1;
        end else begin
            slot <= slot + 1;
        end
    end

    // behavioural loop
    real gain = GainNominal;
    real vref = VrefNominal;
    real vctrl = Vdda;
    real fine_cap = 0.0;
    real coarse_cap = 0.0;
    real end_point = 0.0;
    int  vref_low_first = -1;
    int  vref_low_last = -1;
    real vref_low = 0.0;

    // share as the level shifter gives it, with a slow falling edge
    // A gear edge in that tail joins the precharged coarse capacitor to vctrl.
    localparam real ShareFallTail = 10.0;
    wire share_slow;
    assign #(0, ShareFallTail) share_slow = share;

    always @(posedge gear)
        if (share_slow === 1'b1) fail("gear rose while share was high");

    // comparator latch, which holds the last result until it sets again after the strobe
    always @(posedge strobe) decision <= #(LatchDelay) (end_point < vref);

    // reference of the expected outputs
    logic case_warm = 1'b0;
    logic coarse_expected = 1'b1;
    logic last_low = 1'b0;
    logic have_decision = 1'b0;
    int   reversals = 0;
    logic ready_allowed = 1'b0;
    int   ready_allowed_period = -1;
    logic ready_seen = 1'b0;
    int   shares = 0;
    int   gear_change_period = -1;
    logic low_at [0:255];

    task automatic reset_reference();
        coarse_expected      = 1'b1;
        last_low             = 1'b0;
        have_decision        = 1'b0;
        reversals            = 0;
        ready_allowed        = 1'b0;
        ready_allowed_period = -1;
        ready_seen           = 1'b0;
        shares               = 0;
        gear_change_period   = -1;
        foreach (low_at[i]) low_at[i] = 1'bx;
    endtask

    task automatic expect_output(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    function automatic string table_name(input int bit_index);
        case (bit_index)
            0: return "vreset";
            1: return "gear";
            2: return "share";
            3: return "pre_dn";
            4: return "pre_up";
            5: return "strobe";
            6: return "step";
            default: return "init";
        endcase
    endfunction

    always @(negedge clk) begin
        logic       low;
        logic [7:0] expected;
        logic [7:0] actual;

        if (!rst_n) reset_reference();

        // end point held from the end of the ramp
        if (slot == 516) begin
            vref = (period >= vref_low_first && period <= vref_low_last) ? vref_low : VrefNominal;
            end_point = Vinit + gain * vctrl;
        end

        // rules at the compare
        if (slot == 522 && rst_n) begin
            low = end_point < vref;
            if (period < 256) low_at[period] = low;
            if (!coarse_expected) begin
                if (have_decision && low != last_low) reversals++;
                last_low      = low;
                have_decision = 1'b1;
            end
            if (!case_warm && coarse_expected && period >= 64 && (low || period >= 72)) begin
                coarse_expected    = 1'b0;
                gear_change_period = period;
            end
            if (ready && (end_point - vref > Window || vref - end_point > Window))
                fail($sformatf("ready is high with the end point %.1f mV from vref",
                               (end_point - vref) * 1e3));
        end
        if (case_warm && rst_n && !(period == 0 && slot == 0)) coarse_expected = 1'b0;

        // period table
        low = end_point < vref;
        expected = {slot <= 3, slot >= 4 && slot <= 515, slot == 521, slot == 522 && low,
                    slot == 522 && !low, slot == 524, coarse_expected && armed_expected,
                    !case_warm && period == 0 && slot >= 1 && slot <= 520};
        actual = {init, step, strobe, pre_up, pre_dn, share, gear, vreset};
        if (actual !== expected)
            for (int i = 0; i < $bits(actual); i++)
                if (actual[i] !== expected[i])
                    fail($sformatf("%s is %b, expected %b", table_name(i), actual[i], expected[i]));

        // ready
        if (!case_warm) begin
            if (ready !== (period >= 128)) fail($sformatf("ready is %b", ready));
        end else begin
            if (!ready_allowed && rst_n && reversals >= 2 && period >= 8) begin
                ready_allowed        = 1'b1;
                ready_allowed_period = period;
            end
            if (ready === 1'b1 && !ready_allowed)
                fail($sformatf("ready is high after %0d reversals", reversals));
            if (ready !== 1'b1 && ready_allowed && period > ready_allowed_period)
                fail("ready is still low a period after the warm rule was met");
        end
        if (ready_seen && ready !== 1'b1) fail("ready fell before a reset");
        if (ready === 1'b1) ready_seen = 1'b1;

        // one share a period
        if (share === 1'b1) shares++;
        if (slot == PeriodClocks - 1 && rst_n) begin
            if (shares != 1) fail($sformatf("%0d shares in the period", shares));
            shares = 0;
        end

        // bridge and hold capacitor
        if (pre_up === 1'b1) begin
            if (gear) coarse_cap = Vdda;
            else fine_cap = Vdda;
        end
        if (pre_dn === 1'b1) begin
            if (gear) coarse_cap = 0.0;
            else fine_cap = 0.0;
        end
        if (share === 1'b1) begin
            if (gear) begin
                vctrl      = vctrl + CoarseRatio * (coarse_cap - vctrl);
                coarse_cap = vctrl;
            end else begin
                vctrl    = vctrl + FineRatio * (fine_cap - vctrl);
                fine_cap = vctrl;
            end
        end
        if (vreset === 1'b1) vctrl = Vinit;
    end

    // case control

    task automatic wait_until(input int target_period, input int target_slot);
        while (!(period == target_period && slot == target_slot)) @(posedge clk);
        #50;
    endtask

    // reset is asserted where the caller stands, away from the clock edges, and released 40 ns
    // after a falling edge
    task automatic apply_reset(input logic warm_strap);
        rst_n = 1'b0;
        #1;
        expect_output("init in reset", init, 1'b1);
        expect_output("step in reset", step, 1'b0);
        expect_output("strobe in reset", strobe, 1'b0);
        expect_output("pre_up in reset", pre_up, 1'b0);
        expect_output("pre_dn in reset", pre_dn, 1'b0);
        expect_output("share in reset", share, 1'b0);
        expect_output("gear in reset", gear, 1'b0);
        expect_output("vreset in reset", vreset, 1'b0);
        expect_output("ready in reset", ready, 1'b0);
        warm      = warm_strap;
        case_warm = warm_strap;
        repeat (3) @(negedge clk);
        #40 rst_n = 1'b1;
    endtask

    task automatic start_case(input string name, input logic warm_strap, input real scale,
                              input real start_vctrl);
        case_name      = name;
        gain           = GainNominal * scale;
        vctrl          = start_vctrl;
        fine_cap       = start_vctrl;
        coarse_cap     = start_vctrl;
        vref_low_first = -1;
        vref_low_last  = -1;
        @(posedge clk);
        #50 apply_reset(warm_strap);
    endtask

    function automatic real vctrl_for(input real end_point_target, input real scale);
        return (end_point_target - Vinit) / (GainNominal * scale);
    endfunction

    // gear change at the first low decision from period 64, checked to have come after a high one
    task automatic gear_case(input string name, input int low_last, input int change_period);
        start_case(name, 1'b0, 1.0, Vdda);
        vref_low_first = 60;
        vref_low_last  = low_last;
        vref_low       = VrefNominal - 0.3;
        wait_until(80, 0);
        if (low_at[64] !== 1'b0) fail("the decision at period 64 was not high");
        if (gear_change_period != change_period)
            fail($sformatf("the gear changed at period %0d, expected %0d", gear_change_period,
                           change_period));
        if (change_period < 72 && low_at[change_period] !== 1'b1)
            fail("the gear changed without a low decision");
        if (change_period == 72 && low_at[72] !== 1'b0)
            fail("the decision at period 72 was low, so the change was not forced");
    endtask

    task automatic warm_case(input string name, input real offset);
        start_case(name, 1'b1, 1.0, vctrl_for(VrefNominal + offset, 1.0));
        wait_until(3, 200);
        warm = 1'b0;
        wait_until(220, 0);
        if (!ready_seen) fail("ready never rose after the warm start");
    endtask

    initial begin
        reset_reference();

        // cold start from Ch at vdda, the strap raised late, a reset in the precharge slot
        start_case("cold", 1'b0, 1.0, Vdda);
        wait_until(10, 100);
        warm = 1'b1;
        wait_until(135, 522);
        apply_reset(1'b0);
        wait_until(3, 0);

        // reset in the share slot after a coarse precharge, in fine gear
        start_case("reset_in_share", 1'b1, 1.0, vctrl_for(VrefNominal + 0.1, 1.0));
        wait_until(3, 523);
        if (share !== 1'b1 || gear !== 1'b0) fail("not in a fine share");
        apply_reset(1'b0);
        wait_until(1, 0);
        if (gear !== 1'b1) fail("gear did not rise after a cold reset");

        // charging current 35% off
        start_case("cold_current_high", 1'b0, 1.35, Vdda);
        wait_until(132, 0);
        start_case("cold_current_low", 1'b0, 0.65, Vdda);
        wait_until(132, 0);

        // gear change with the decision held high by a lowered vref
        gear_case("gear_late", 65, 66);
        gear_case("gear_forced", 72, 72);

        // warm starts with the end point 100 mV off
        warm_case("warm_high", 0.1);
        warm_case("warm_low", -0.1);

        // warm start at the trip point, where the reversals come before period 8
        start_case("warm_settled", 1'b1, 1.0, vctrl_for(VrefNominal + 0.3e-3, 1.0));
        wait_until(12, 0);
        if (ready_allowed_period != 8) fail("the reversals did not come before period 8");
        if (!ready_seen) fail("ready never rose after the warm start");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
