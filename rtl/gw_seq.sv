// -----------------------------------------------------------------------------
// gw_seq.sv    wake-up sequencer and tone period counter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gw_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic ready,
    input  logic det,
    input  logic range,
    output logic pwr,
    output logic arm,
    output logic wake
);

    // =========================================================================
    // Constants
    // =========================================================================

    localparam int unsigned SETTLE_CLOCKS = 40;
    localparam int unsigned REARM_CLOCKS  = 32;
    localparam int unsigned WAKE_PERIODS  = 16;

    localparam logic [5:0] LOW_25K   = 6'd30;
    localparam logic [5:0] HIGH_25K  = 6'd50;
    localparam logic [5:0] LOW_100K  = 6'd8;
    localparam logic [5:0] HIGH_100K = 6'd12;
    localparam logic [5:0] PERIOD_MAX = 6'd63;

    // =========================================================================
    // Reset synchroniser
    // =========================================================================
    // The second stage is the local reset and also the pwr output, so pwr
    // rises on the second clock edge after rst_n is released.

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign pwr     = reset_sync[1];

    // =========================================================================
    // Input synchronisers
    // =========================================================================

    logic [1:0] ready_sync;
    logic [1:0] det_sync;
    logic [1:0] range_sync;
    logic       det_last;
    logic       range_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ready_sync <= 2'b00;
            det_sync   <= 2'b00;
            range_sync <= 2'b00;
            det_last   <= 1'b0;
            range_last <= 1'b0;
        end else begin
            ready_sync <= {ready_sync[0], ready};
            det_sync   <= {det_sync[0], det};
            range_sync <= {range_sync[0], range};
            det_last   <= det_sync[1];
            range_last <= range_sync[1];
        end
    end

    logic ready_s;
    logic range_s;
    logic det_rise;
    logic range_change;

    assign ready_s      = ready_sync[1];
    assign range_s      = range_sync[1];
    assign det_rise     = det_sync[1] & ~det_last;
    assign range_change = range_sync[1] ^ range_last;

    // =========================================================================
    // Period window of the selected range
    // =========================================================================

    logic [5:0] window_low;
    logic [5:0] window_high;

    assign window_low  = range_s ? LOW_100K  : LOW_25K;
    assign window_high = range_s ? HIGH_100K : HIGH_25K;

    // =========================================================================
    // Settle, period measurement and wake
    // =========================================================================

    logic [5:0] settle;
    logic [5:0] period;
    logic [4:0] count;
    logic       started;

    logic in_window;
    logic window_closed;
    logic det_stuck;

    assign in_window     = (period >= window_low) && (period <= window_high);
    assign window_closed = period > window_high;

    // det sampled high on more consecutive clocks than the longest accepted
    // period. period counts from the last rise, or from arm if none came.
    assign det_stuck     = det_sync[1] && det_last && (period >= window_high);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            settle  <= '0;
            period  <= '0;
            count   <= '0;
            started <= 1'b0;
            arm     <= 1'b0;
            wake    <= 1'b0;
        end else if (range_change) begin
            settle  <= '0;
            period  <= '0;
            count   <= '0;
            started <= 1'b0;
            arm     <= 1'b0;
        end else if (!arm) begin
            if (!ready_s) begin
                settle <= '0;
            end else if (settle == 6'(SETTLE_CLOCKS - 1)) begin
                arm <= 1'b1;
            end else begin
                settle <= settle + 6'd1;
            end
        end else if (det_stuck) begin
            // Something moved bp after the valley was acquired. arm is dropped
            // for REARM_CLOCKS, so the detector's tracking pull-up can lift the
            // hold node by 0.15 V at half its nominal 10 mV/us, and its rise
            // opens a new acquisition window.
            settle  <= 6'(SETTLE_CLOCKS - REARM_CLOCKS);
            period  <= '0;
            count   <= '0;
            started <= 1'b0;
            arm     <= 1'b0;
        end else begin
            if (det_rise) begin
                period  <= 6'd1;
                started <= 1'b1;
                if (started && in_window) begin
                    if (count == 5'(WAKE_PERIODS - 1)) wake <= 1'b1;
                    if (count != 5'(WAKE_PERIODS)) count <= count + 5'd1;
                end else begin
                    count <= '0;
                end
            end else begin
                if (period != PERIOD_MAX) period <= period + 6'd1;
                if (started && window_closed) count <= '0;
            end
        end
    end

endmodule
