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

    // clocks from the release of rst_n to period 0, while pd passes the synchroniser
    localparam int StartClocks = 2;

    localparam int MaxPrinted = 100;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic warm = 1'b0;
    logic pd = 1'b0;
    logic hold = 1'b0;
    logic decision = 1'b0;
    wire  init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .warm(warm), .pd(pd), .hold(hold), .decision(decision),
        .init(init), .step(step), .strobe(strobe), .pre_up(pre_up), .pre_dn(pre_dn),
        .share(share), .gear(gear), .vreset(vreset), .ready(ready), .sleep(sleep)
    );

    logic clock_running = 1'b1;

    always #(ClockPeriod / 2.0) if (clock_running) clk = ~clk;

    typedef enum {Start, Run, Sleep, Wake} mode_t;

    mode_t mode = Start;
    int    slot = 0;
    int    period = 0;
    int    failures = 0;
    string case_name = "start";

    task automatic fail(input string text);
        failures++;
        if (failures <= MaxPrinted)
            $display("FAIL %s %s period %0d slot %0d: %s", case_name, mode.name(), period, slot,
                     text);
    endtask

    // mode, clock and period count of the bench, restarted by every reset
    logic pd_meta = 1'b0, pd_sync = 1'b0, hold_meta = 1'b0, hold_sync = 1'b0;
    logic hold_seen = 1'b0;
    logic ready_before = 1'b0;
    logic resume_warm = 1'b0;
    logic case_warm = 1'b0;
    int   start_clocks = 0;

    // pd and hold are acted on at the edges that end the last slot and the first two
    wire boundary = slot == PeriodClocks - 1 || slot < 2;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= Start;
            slot         <= 0;
            period       <= 0;
            start_clocks <= 0;
            pd_meta      <= 1'b0;
            pd_sync      <= 1'b0;
            hold_meta    <= 1'b0;
            hold_sync    <= 1'b0;
            hold_seen    <= 1'b0;
        end else begin
            pd_meta   <= pd;
            pd_sync   <= pd_meta;
            hold_meta <= hold;
            hold_sync <= hold_meta;
            hold_seen <= hold_sync;
            case (mode)
                Start:
                    if (start_clocks < StartClocks) begin
                        start_clocks <= start_clocks + 1;
                    end else if (pd_sync) begin
                        mode        <= Sleep;
                        resume_warm <= case_warm;
                    end else begin
                        mode <= Run;
                        slot <= 1;
                    end
                Run:
                    if (pd_sync && boundary) begin
                        mode        <= Sleep;
                        slot        <= 0;
                        resume_warm <= ready_before || case_warm;
                    end else if (slot == PeriodClocks - 1) begin
                        slot   <= 0;
                        period <= period + 1;
                    end else begin
                        slot <= slot + 1;
                    end
                Sleep:
                    if (!pd_sync) mode <= Wake;
                Wake:
                    if (pd_sync && boundary) begin
                        mode <= Sleep;
                        slot <= 0;
                    end else if (slot == PeriodClocks - 1) begin
                        mode   <= Run;
                        slot   <= 0;
                        period <= 0;
                    end else begin
                        slot <= slot + 1;
                    end
            endcase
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
    logic run_warm = 1'b0;
    logic coarse_expected = 1'b1;
    logic held = 1'b0;
    logic last_low = 1'b0;
    logic have_decision = 1'b0;
    int   reversals = 0;
    logic ready_allowed = 1'b0;
    int   ready_allowed_period = -1;
    logic ready_seen = 1'b0;
    int   shares = 0;
    int   held_periods = 0;
    int   gear_change_period = -1;
    int   restarts = 0;
    logic low_at [0:255];
    logic [2:0] last_switches = '0;

    task automatic restart_reference(input logic warm_rule);
        run_warm             = warm_rule;
        coarse_expected      = !warm_rule;
        held                 = 1'b0;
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
            0: return "sleep";
            1: return "vreset";
            2: return "gear";
            3: return "share";
            4: return "pre_dn";
            5: return "pre_up";
            6: return "strobe";
            7: return "step";
            default: return "init";
        endcase
    endfunction

    // no two of pre_up, pre_dn and share together, and a clock with all three low between them
    task automatic check_switches();
        logic [2:0] now;
        now = {pre_up === 1'b1, pre_dn === 1'b1, share === 1'b1};
        if (now[2] && now[1]) fail("pre_up and pre_dn are high together");
        if ((now[2] || now[1]) && now[0]) fail("a precharge is high with share");
        if (now[2] && last_switches[1]) fail("pre_up follows pre_dn with no clock between");
        if (now[1] && last_switches[2]) fail("pre_dn follows pre_up with no clock between");
        if (now[0] && (last_switches[2] || last_switches[1]))
            fail("share follows a precharge with no clock between");
        if ((now[2] || now[1]) && last_switches[0])
            fail("a precharge follows share with no clock between");
        last_switches = now;
    endtask

    always @(negedge clk) begin
        logic       low;
        logic [8:0] expected;
        logic [8:0] actual;

        if (!rst_n) restart_reference(case_warm);
        if (mode == Run && period == 0 && slot == 0) begin
            restart_reference(resume_warm);
            restarts++;
        end
        if (mode != Run) ready_seen = 1'b0;

        // a held period is decided in its first three slots and kept to its end
        if (mode != Run) held = 1'b0;
        else if (slot <= 2) held = hold_seen && ready === 1'b1;

        // end point held from the end of the ramp
        if (mode == Run && slot == 516) begin
            vref = (period >= vref_low_first && period <= vref_low_last) ? vref_low : VrefNominal;
            end_point = Vinit + gain * vctrl;
        end

        // rules at the compare
        if (mode == Run && slot == 522 && rst_n) begin
            low = end_point < vref;
            if (period < 256) low_at[period] = low;
            if (!coarse_expected) begin
                if (have_decision && low != last_low) reversals++;
                last_low      = low;
                have_decision = 1'b1;
            end
            if (coarse_expected && period >= 64 && (low || period >= 72)) begin
                coarse_expected    = 1'b0;
                gear_change_period = period;
            end
            if (ready && (end_point - vref > Window || vref - end_point > Window))
                fail($sformatf("ready is high with the end point %.1f mV from vref",
                               (end_point - vref) * 1e3));
        end

        // period table, and the parked states
        low = end_point < vref;
        case (mode)
            Start: expected = 9'b1_0000_0000;
            Sleep: expected = 9'b0_0010_0001;
            Wake:  expected = 9'b1_0010_0000;
            default:
                expected = {slot <= 3, slot >= 4 && slot <= 515, slot == 521,
                            held || (slot == 522 && low), !held && slot == 522 && !low,
                            !held && slot == 524, coarse_expected,
                            !run_warm && period == 0 && slot >= 1 && slot <= 520, 1'b0};
        endcase
        actual = {init, step, strobe, pre_up, pre_dn, share, gear, vreset, sleep};
        if (actual !== expected)
            for (int i = 0; i < $bits(actual); i++)
                if (actual[i] !== expected[i])
                    fail($sformatf("%s is %b, expected %b", table_name(i), actual[i], expected[i]));
        check_switches();

        // ready
        if (mode != Run) begin
            if (ready !== 1'b0) fail($sformatf("ready is %b out of a running period", ready));
        end else if (!run_warm) begin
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
        if (ready_seen && ready !== 1'b1) fail("ready fell before a reset or a power-down");
        if (ready === 1'b1) ready_seen = 1'b1;
        ready_before = ready;

        // one share a period, none in a held one
        if (share === 1'b1) shares++;
        if (mode == Run && slot == PeriodClocks - 1 && rst_n) begin
            if (shares != !held) fail($sformatf("%0d shares in the period", shares));
            if (held) held_periods++;
            shares = 0;
        end

        // bridge and hold capacitor
        if (pre_up === 1'b1) begin
            fine_cap   = Vdda;
            coarse_cap = Vdda;
        end
        if (pre_dn === 1'b1) begin
            fine_cap   = 0.0;
            coarse_cap = 0.0;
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

    // a wait that overruns ends the bench, so that a missed target cannot run on for ever
    localparam int MaxWait = 300 * PeriodClocks;

    task automatic finish();
        $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic overrun(input int clocks);
        if (clocks > MaxWait) begin
            fail("the wait overran");
            finish();
        end
    endtask

    // returns 50 ns into the given slot of a running period
    task automatic wait_until(input int target_period, input int target_slot);
        int clocks = 0;
        do begin
            @(posedge clk);
            #50;
            overrun(++clocks);
        end while (!(mode == Run && period == target_period && slot == target_slot));
    endtask

    task automatic wait_mode(input mode_t target);
        int clocks = 0;
        do begin
            @(posedge clk);
            #50;
            overrun(++clocks);
        end while (mode != target);
    endtask

    task automatic wait_clocks(input int clocks);
        repeat (clocks) @(posedge clk);
        #50;
    endtask

    // reset is asserted where the caller stands, away from the clock edges, and released 40 ns
    // after a falling edge
    task automatic apply_reset(input logic warm_strap, input logic pd_level);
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
        expect_output("sleep in reset", sleep, 1'b0);
        warm      = warm_strap;
        case_warm = warm_strap;
        pd        = pd_level;
        repeat (3) @(negedge clk);
        #40 rst_n = 1'b1;
    endtask

    task automatic prepare_case(input string name, input real scale, input real start_vctrl);
        case_name      = name;
        gain           = GainNominal * scale;
        vctrl          = start_vctrl;
        fine_cap       = start_vctrl;
        coarse_cap     = start_vctrl;
        vref_low_first = -1;
        vref_low_last  = -1;
        hold           = 1'b0;
        restarts       = 0;
        held_periods   = 0;
        @(posedge clk);
        #50;
    endtask

    task automatic start_case(input string name, input logic warm_strap, input real scale,
                              input real start_vctrl, input logic pd_level = 1'b0);
        prepare_case(name, scale, start_vctrl);
        apply_reset(warm_strap, pd_level);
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

    // pd raised in a slot, held for a while after sleep rises, then released; the run after the
    // wake-up period is checked by the reference, warm or cold
    task automatic pd_in_slot(input string name, input int pd_period, input int pd_slot,
                              input int sleep_clocks, input logic warm_expected);
        int earlier;
        case_name = name;
        earlier   = restarts;
        wait_until(pd_period, pd_slot);
        pd = 1'b1;
        wait_mode(Sleep);
        wait_clocks(sleep_clocks);
        pd = 1'b0;
        wait_mode(Wake);
        wait_until(0, 1);
        if (restarts != earlier + 1) fail("no restart after the power-down");
        if (run_warm !== warm_expected)
            fail($sformatf("the restart was %s", run_warm ? "warm" : "cold"));
    endtask

    // hold raised in a slot after ready and released in the same slot two periods later
    task automatic hold_in_slot(input string name, input int first_period, input int hold_slot);
        int earlier;
        case_name = name;
        earlier   = held_periods;
        wait_until(first_period, hold_slot);
        hold = 1'b1;
        wait_until(first_period + 2, hold_slot);
        hold = 1'b0;
        wait_until(first_period + 4, 0);
        if (held_periods - earlier != 2)
            fail($sformatf("%0d periods held, expected 2", held_periods - earlier));
    endtask

    // one slot of each phase, the first init slot and the two that the synchroniser sees late
    localparam int SlotCount = 9;

    function automatic int case_slot(input int index);
        case (index)
            0: return 0;
            1: return 2;
            2: return 300;
            3: return 518;
            4: return 521;
            5: return 522;
            6: return 523;
            7: return 524;
            default: return 525;
        endcase
    endfunction

    function automatic string slot_name(input int index);
        case (index)
            0: return "init_first";
            1: return "init";
            2: return "ramp";
            3: return "settle";
            4: return "strobe";
            5: return "precharge";
            6: return "gap";
            7: return "share";
            default: return "last";
        endcase
    endfunction

    initial begin
        restart_reference(1'b0);

        // cold start from Ch at vdda, the strap raised late, a reset in the precharge slot
        start_case("cold", 1'b0, 1.0, Vdda);
        wait_until(10, 100);
        warm = 1'b1;
        wait_until(135, 522);
        apply_reset(1'b0, 1'b0);
        wait_until(3, 0);

        // reset in the share slot after a coarse precharge, in fine gear
        start_case("reset_in_share", 1'b1, 1.0, vctrl_for(VrefNominal + 0.1, 1.0));
        wait_until(3, 524);
        if (share !== 1'b1 || gear !== 1'b0) fail("not in a fine share");
        apply_reset(1'b0, 1'b0);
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

        // pd high at the release, then a cold restart through the gear change and ready
        start_case("pd_from_reset", 1'b0, 1.0, Vdda, 1'b1);
        wait_clocks(200);
        if (sleep !== 1'b1) fail("sleep is not high with pd held through the release");
        pd = 1'b0;
        wait_until(130, 0);
        if (restarts != 1 || run_warm) fail("no cold restart after pd from reset");
        if (gear_change_period < 64 || !ready_seen) fail("the cold restart did not calibrate");

        // pd high at the release with the strap high restarts warm
        start_case("pd_from_reset_warm", 1'b1, 1.0, vctrl_for(VrefNominal + 0.3e-3, 1.0), 1'b1);
        wait_clocks(100);
        warm = 1'b0;
        pd = 1'b0;
        wait_until(12, 0);
        if (restarts != 1 || !run_warm || !ready_seen) fail("no warm restart with ready");

        // reset in power-down with pd still high, then with pd low, then in the wake-up period
        start_case("reset_in_pd", 1'b0, 1.0, Vdda);
        wait_until(2, 100);
        pd = 1'b1;
        wait_mode(Sleep);
        wait_clocks(30);
        apply_reset(1'b0, 1'b1);
        wait_clocks(600);
        if (sleep !== 1'b1) fail("sleep is not high after a reset with pd high");
        apply_reset(1'b0, 1'b0);
        wait_until(2, 0);
        pd = 1'b1;
        wait_mode(Sleep);
        pd = 1'b0;
        wait_mode(Wake);
        wait_clocks(300);
        apply_reset(1'b0, 1'b0);
        wait_until(2, 0);
        if (restarts != 0) fail("a reset in the wake-up period still restarted from it");

        // a pd pulse that is gone before the period ends is not acted on
        start_case("pd_pulse", 1'b0, 1.0, Vdda);
        wait_until(1, 200);
        pd = 1'b1;
        wait_clocks(5);
        pd = 1'b0;
        wait_until(3, 0);

        // pd in every slot in coarse gear, each restart cold
        start_case("pd_coarse", 1'b0, 1.0, Vdda);
        for (int i = 0; i < SlotCount; i++)
            pd_in_slot({"pd_coarse_", slot_name(i)}, 2, case_slot(i), 5 + 7 * i, 1'b0);
        wait_until(3, 0);

        // pd in fine gear before ready restarts cold
        start_case("pd_fine", 1'b0, 1.0, Vdda);
        pd_in_slot("pd_fine", 100, 300, 20, 1'b0);
        wait_until(3, 0);

        // pd in every slot after ready with the strap low, each restart warm
        start_case("pd_ready", 1'b0, 1.0, Vdda);
        wait_until(129, 0);
        for (int i = 0; i < SlotCount; i++) begin
            if (i > 0) begin
                wait_until(11, 0);
                if (!ready_seen || ready_allowed_period > 8)
                    fail("ready did not rise by period 8 after the warm restart");
            end
            pd_in_slot({"pd_ready_", slot_name(i)}, i == 0 ? 130 : 12, case_slot(i), 3 + 11 * i,
                       1'b1);
        end
        wait_until(12, 0);
        if (!ready_seen) fail("ready never rose after the last warm restart");

        // pd before ready with the strap high restarts warm
        start_case("pd_warm_strap", 1'b1, 1.0, vctrl_for(VrefNominal + 0.3e-3, 1.0));
        wait_clocks(1);
        warm = 1'b0;
        pd_in_slot("pd_warm_strap", 2, 300, 10, 1'b1);
        wait_until(12, 0);
        if (!ready_seen) fail("ready never rose after the warm restart");

        // the clock stopped once sleep is high and restarted before pd falls
        start_case("clock_stopped", 1'b0, 1.0, Vdda);
        wait_until(2, 300);
        pd = 1'b1;
        wait_mode(Sleep);
        @(negedge clk);
        clock_running = 1'b0;
        for (int i = 0; i < 1000; i++) begin
            #20;
            if ({init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready, sleep}
                    !== 10'b0001000001)
                fail($sformatf("outputs %b with the clock stopped",
                               {init, step, strobe, pre_up, pre_dn, share, gear, vreset, ready,
                                sleep}));
        end
        clock_running = 1'b1;
        wait_clocks(4);
        pd = 1'b0;
        wait_until(3, 0);
        if (restarts != 1) fail("no restart after the stopped clock");

        // hold before ready is ignored, and holds from the period in which ready rises
        start_case("hold_cold", 1'b0, 1.0, Vdda);
        wait_until(2, 100);
        hold = 1'b1;
        wait_until(131, 300);
        if (held_periods != 3) fail($sformatf("%0d periods held, expected 3", held_periods));
        hold = 1'b0;
        wait_until(134, 0);
        if (held_periods != 4) fail("the shares did not resume after hold fell");

        // hold raised and released in every slot after ready
        start_case("hold_slots", 1'b1, 1.0, vctrl_for(VrefNominal + 0.3e-3, 1.0));
        wait_clocks(1);
        warm = 1'b0;
        for (int i = 0; i < SlotCount; i++)
            hold_in_slot({"hold_", slot_name(i)}, 10 + 4 * i, case_slot(i));

        // pd and hold together, each released first
        start_case("pd_hold", 1'b1, 1.0, vctrl_for(VrefNominal + 0.3e-3, 1.0));
        wait_clocks(1);
        warm = 1'b0;
        wait_until(12, 100);
        hold = 1'b1;
        pd   = 1'b1;
        wait_mode(Sleep);
        wait_clocks(30);
        hold = 1'b0;
        wait_clocks(30);
        pd = 1'b0;
        wait_until(12, 100);
        if (held_periods != 0) fail("a period was held with pd raised at the same time");
        case_name = "pd_hold_pd_first";
        hold = 1'b1;
        wait_until(14, 300);
        pd = 1'b1;
        wait_mode(Sleep);
        wait_clocks(30);
        pd = 1'b0;
        wait_until(16, 100);
        if (!ready_seen || held_periods < 3) fail("hold did not act after the warm restart");
        hold = 1'b0;
        wait_until(18, 0);
        case_name = "pd_hold_in_wake";
        wait_until(18, 200);
        pd = 1'b1;
        wait_mode(Sleep);
        wait_clocks(20);
        pd = 1'b0;
        wait_mode(Wake);
        wait_clocks(100);
        hold = 1'b1;
        wait_until(12, 0);
        hold = 1'b0;
        wait_until(14, 0);

        finish();
    end

endmodule
