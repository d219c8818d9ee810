`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic warm,
    input  logic decision,
    output logic init,
    output logic step,
    output logic strobe,
    output logic pre_up,
    output logic pre_dn,
    output logic share,
    output logic gear,
    output logic vreset,
    output logic ready
);

    // period slots, in clocks
    localparam logic [9:0] PeriodClocks  = 10'd526;
    localparam logic [9:0] InitLast      = 10'd3;
    localparam logic [9:0] StepFirst     = 10'd4;
    localparam logic [9:0] StepLast      = 10'd515;
    localparam logic [9:0] StrobeSlot    = 10'd521;
    localparam logic [9:0] PrechargeSlot = 10'd522;
    localparam logic [9:0] ShareSlot     = 10'd524;

    // calibration schedule, in periods
    localparam logic [7:0] GearEarliest  = 8'd64;
    localparam logic [7:0] GearLatest    = 8'd72;
    localparam logic [7:0] ReadyPeriod   = 8'd128;
    localparam logic [7:0] WarmPeriods   = 8'd8;
    localparam logic [1:0] WarmReversals = 2'd2;

    logic [9:0] slot;
    logic [7:0] period;
    logic       armed;
    logic       warm_start;
    logic       first_period;
    logic       coarse;
    logic       last_low;
    logic       have_decision;
    logic [1:0] reversals;

    wire period_end = (slot == PeriodClocks - 10'd1);
    wire compare    = (slot == PrechargeSlot - 10'd1);

    // clock and period counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot   <= '0;
            period <= '0;
        end else if (period_end) begin
            slot <= '0;
            if (period != 8'hff) period <= period + 8'd1;
        end else begin
            slot <= slot + 10'd1;
        end
    end

    // the strap is read at the first clock after reset and held until the next reset
    wire warm_mode = armed ? warm_start : warm;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed        <= 1'b0;
            warm_start   <= 1'b0;
            first_period <= 1'b1;
        end else begin
            if (!armed) begin
                armed      <= 1'b1;
                warm_start <= warm;
            end
            if (period_end) first_period <= 1'b0;
        end
    end

    // coarse until the first low decision from period 64, fine by period 72 at the latest
    // the decision is read at the end of the strobe slot, so that period's share is already fine
    logic coarse_next;

    always_comb begin
        coarse_next = coarse;
        if (!armed && warm)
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
        end else if (compare && !coarse) begin
            last_low      <= decision;
            have_decision <= 1'b1;
            if (have_decision && decision != last_low && reversals != WarmReversals)
                reversals <= reversals + 2'd1;
        end
    end

    // phase outputs, registered so that every edge follows the clock
    // gear is low in reset, because a reset in the share slot would otherwise raise gear while
    // share is still falling and join the precharged coarse capacitor to vctrl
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
        end else begin
            init   <= period_end || (slot < InitLast);
            step   <= (slot >= StepFirst - 10'd1) && (slot < StepLast);
            strobe <= (slot == StrobeSlot - 10'd1);
            pre_up <= compare && decision;
            pre_dn <= compare && !decision;
            share  <= (slot == ShareSlot - 10'd1);
            gear   <= coarse_next;
            vreset <= !warm_mode && first_period && (slot < StrobeSlot - 10'd1);
            if (warm_mode)
                ready <= ready || (reversals == WarmReversals && period >= WarmPeriods);
            else
                ready <= ready || (period_end && period == ReadyPeriod - 8'd1);
        end
    end

endmodule
