// ==============================================================================
// sequencer.sv   row sequencer for the column readout
// ==============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic       sel,
    output logic       pix_rst_n,
    output logic       shs,
    output logic       shr,
    output logic [7:0] row
);

    // ------------------------------------------------------------------------------
    // Row timing in clock ticks
    // ------------------------------------------------------------------------------

    localparam logic [6:0] LAST_TICK  = 7'd69;
    localparam logic [6:0] SHS_FALL   = 7'd30;
    localparam logic [6:0] RESET_FALL = 7'd31;
    localparam logic [6:0] RESET_RISE = 7'd35;
    localparam logic [6:0] SHR_RISE   = 7'd36;
    localparam logic [6:0] SHR_FALL   = 7'd66;

    // ------------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------------

    // Asserted at once with rst_n, released on the second clock edge so that a
    // release close to an edge can't leave the counters half reset.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------------
    // Enable synchronizer
    // ------------------------------------------------------------------------------

    // en comes from outside the clock domain. Every register below reads only
    // the second stage, so an en edge close to a clock edge is seen by all of
    // them on the same edge and can't split the counters from the outputs.
    logic [1:0] enable_sync;
    logic       enable;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], en};

    assign enable = enable_sync[1];

    // ------------------------------------------------------------------------------
    // Tick counter and row counter
    // ------------------------------------------------------------------------------

    logic [6:0] tick;
    logic [6:0] next_tick;
    logic       running;
    logic       first_row;

    assign next_tick = (tick == LAST_TICK) ? 7'd0 : tick + 7'd1;

    // A start from idle passes through one lead-in clock at the last tick with
    // sel high and pix_rst_n already released, so the first shs edge never
    // meets the end of the power-on reset. The first row after reset or enable
    // reads row 0, because first_row holds the counter on that row's tick 0.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tick      <= 7'd0;
            running   <= 1'b0;
            first_row <= 1'b1;
            row       <= 8'd0;
        end else if (!enable) begin
            tick      <= 7'd0;
            running   <= 1'b0;
            first_row <= 1'b1;
            row       <= 8'd0;
        end else if (!running) begin
            tick      <= LAST_TICK;
            running   <= 1'b1;
        end else begin
            tick <= next_tick;
            if (next_tick == 7'd0) begin
                first_row <= 1'b0;
                if (!first_row)
                    row <= row + 8'd1;
            end
        end

    // ------------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sel       <= 1'b0;
            pix_rst_n <= 1'b0;
            shs       <= 1'b0;
            shr       <= 1'b0;
        end else if (!enable) begin
            sel       <= 1'b0;
            pix_rst_n <= 1'b1;
            shs       <= 1'b0;
            shr       <= 1'b0;
        end else if (!running) begin
            sel       <= 1'b1;
            pix_rst_n <= 1'b1;
            shs       <= 1'b0;
            shr       <= 1'b0;
        end else begin
            sel       <= 1'b1;
            pix_rst_n <= !(next_tick >= RESET_FALL && next_tick < RESET_RISE);
            shs       <= next_tick < SHS_FALL;
            // The reset line is released slowly to spare the photodiode
            // the reset switch's kick, so shr waits one tick for it.
            shr       <= next_tick >= SHR_RISE && next_tick < SHR_FALL;
        end

endmodule
