`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic warm,
    input  logic pd,
    input  logic hold,
    input  logic decision,
    output logic init,
    output logic step,
    output logic strobe,
    output logic pre_up,
    output logic pre_dn,
    output logic share,
    output logic gear,
    output logic vreset,
    output logic ready,
    output logic sleep
);

    // period slots, in clocks
    localparam logic [9:0] PeriodClocks  = 10'd526;
    localparam logic [9:0] InitLast      = 10'd3;
    localparam logic [9:0] StepFirst     = 10'd4;
    localparam logic [9:0] StepLast      = 10'd515;
    localparam logic [9:0] StrobeSlot    = 10'd521;
    localparam logic [9:0] PrechargeSlot = 10'd522;
    localparam logic [9:0] ShareSlot     = 10'd524;
    localparam logic [9:0] LastSlot      = PeriodClocks - 10'd1;

    // calibration schedule, in periods
    localparam logic [7:0] GearEarliest  = 8'd64;
    localparam logic [7:0] GearLatest    = 8'd72;
    localparam logic [7:0] ReadyPeriod   = 8'd128;
    localparam logic [7:0] WarmPeriods   = 8'd8;
    localparam logic [1:0] WarmReversals = 2'd2;

    typedef enum logic [1:0] {Start, Run, Sleep, Wake} mode_t;

    mode_t      mode;
    logic [9:0] slot;
    logic [7:0] period;
    logic       armed;
    logic       settled;
    logic       warm_start;
    logic       warm_run;
    logic       resume_warm;
    logic       first_period;
    logic       coarse;
    logic       held;
    logic       last_low;
    logic       have_decision;
    logic [1:0] reversals;

    // input synchronisers
    logic [1:0] pd_chain;
    logic [1:0] hold_chain;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_chain   <= '0;
            hold_chain <= '0;
        end else begin
            pd_chain   <= {pd_chain[0], pd};
            hold_chain <= {hold_chain[0], hold};
        end
    end

    wire pd_sync   = pd_chain[1];
    wire hold_sync = hold_chain[1];

    wire last_slot = (slot == LastSlot);
    wire compare   = (mode == Run) && (slot == PrechargeSlot - 10'd1);

    // pd and hold act from the last slot to the second one, after the share and before the step,
    // so that a change seen late by the synchroniser still lands outside the precharge and share
    wire boundary = last_slot || (slot < 10'd2);
    wire restart  = (mode == Wake) && last_slot && !pd_sync;

    // next mode, slot and period
    mode_t      mode_next;
    logic [9:0] slot_next;
    logic [7:0] period_next;

    always_comb begin
        mode_next   = mode;
        slot_next   = last_slot ? '0 : slot + 10'd1;
        period_next = period;
        case (mode)
            Start: begin
                slot_next = '0;
                if (settled && pd_sync) begin
                    mode_next = Sleep;
                end else if (settled) begin
                    mode_next = Run;
                    slot_next = 10'd1;
                end
            end
            Run:
                if (pd_sync && boundary) begin
                    mode_next = Sleep;
                    slot_next = '0;
                end else if (last_slot && period != 8'hff) begin
                    period_next = period + 8'd1;
                end
            Sleep: begin
                slot_next = '0;
                if (!pd_sync) mode_next = Wake;
            end
            Wake:
                if (pd_sync && boundary) begin
                    mode_next = Sleep;
                    slot_next = '0;
                end else if (last_slot) begin
                    mode_next   = Run;
                    period_next = '0;
                end
        endcase
    end

    wire running = (mode_next == Run);
    wire staying = (mode == Run) && running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode   <= Start;
            slot   <= '0;
            period <= '0;
        end else begin
            mode   <= mode_next;
            slot   <= slot_next;
            period <= period_next;
        end
    end

    // the strap is read at the first clock after reset, and the synchroniser is full at the second
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed        <= 1'b0;
            settled      <= 1'b0;
            warm_start   <= 1'b0;
            warm_run     <= 1'b0;
            resume_warm  <= 1'b0;
            first_period <= 1'b1;
        end else begin
            settled <= armed;
            if (!armed) begin
                armed      <= 1'b1;
                warm_start <= warm;
                warm_run   <= warm;
            end
            // the restart after pd is warm only if the loop was calibrated or the strap said so
            if ((mode == Start || mode == Run) && mode_next == Sleep)
                resume_warm <= ready || warm_start;
            if (restart) begin
                warm_run     <= resume_warm;
                first_period <= 1'b1;
            end else if (mode == Run && last_slot) begin
                first_period <= 1'b0;
            end
        end
    end

    // coarse until the first low decision from period 64, fine by period 72 at the latest
    // the decision is read at the end of the strobe slot, so that period's share is already fine
    logic coarse_next;

    always_comb begin
        coarse_next = coarse;
        if (restart)
            coarse_next = !resume_warm;
        else if (!armed && warm)
            coarse_next = 1'b0;
        else if (compare && coarse && period >= GearEarliest
                 && (decision || period >= GearLatest))
            coarse_next = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) coarse <= 1'b1;
        else        coarse <= coarse_next;
    end

    // reversals in fine gear, for the warm ready rule
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_low      <= 1'b0;
            have_decision <= 1'b0;
            reversals     <= '0;
        end else if (restart) begin
            have_decision <= 1'b0;
            reversals     <= '0;
        end else if (compare && !coarse) begin
            last_low      <= decision;
            have_decision <= 1'b1;
            if (have_decision && decision != last_low && reversals != WarmReversals)
                reversals <= reversals + 2'd1;
        end
    end

    // ready restarts from low after every power-down
    logic ready_next;

    always_comb begin
        if (!staying)
            ready_next = 1'b0;
        else if (warm_run)
            ready_next = ready || (reversals == WarmReversals && period >= WarmPeriods);
        else
            ready_next = ready || (last_slot && period == ReadyPeriod - 8'd1);
    end

    // a held period is decided at its start and keeps pre_up parked from then to its end
    logic held_next;

    always_comb begin
        if (!running)
            held_next = 1'b0;
        else if (boundary)
            held_next = hold_sync && ready_next;
        else
            held_next = held;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) held <= 1'b0;
        else        held <= held_next;
    end

    // phase outputs, registered so that every edge follows the clock
    // gear is low in reset, because a reset in the share slot would otherwise raise gear while
    // share is still falling and join the precharged coarse capacitor to vctrl
    // pre_up stays high in power-down, wake-up and hold, so that fine and coarse sit at vdda
    wire parked    = (mode_next == Sleep) || (mode_next == Wake) || held_next;
    wire precharge = running && !held_next && (slot_next == PrechargeSlot);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            init   <= 1'b1;
            step   <= 1'b0;
            strobe <= 1'b0;
            pre_up <= 1'b0;
            pre_dn <= 1'b0;
            share  <= 1'b0;
            gear   <= 1'b0;
            vreset <= 1'b0;
            ready  <= 1'b0;
            sleep  <= 1'b0;
        end else begin
            init   <= (mode_next == Start) || (mode_next == Wake)
                      || (running && slot_next <= InitLast);
            step   <= running && (slot_next >= StepFirst) && (slot_next <= StepLast);
            strobe <= running && (slot_next == StrobeSlot);
            pre_up <= parked || (precharge && decision);
            pre_dn <= precharge && !decision;
            share  <= running && !held_next && (slot_next == ShareSlot);
            gear   <= running && coarse_next;
            vreset <= running && !warm_run && first_period && (slot_next != 10'd0)
                      && (slot_next < StrobeSlot);
            ready  <= ready_next;
            sleep  <= (mode_next == Sleep);
        end
    end

endmodule
