// ==============================================================================
// sequencer.sv   row sequencer for the column readout
// ==============================================================================

`timescale 1ns/1ps

module sequencer #(
    parameter int ROWS = 120
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    output logic       sel,
    output logic       pix_rst_n,
    output logic       shs,
    output logic       shr,
    output logic       stby,
    output logic [7:0] row,
    output logic       hold
);

    if (ROWS < 1 || ROWS > 255) begin : rows_check
        $error("sequencer: ROWS must be 1 to 255");
    end

    // ------------------------------------------------------------------------------
    // Row timing in clock ticks
    // ------------------------------------------------------------------------------

    localparam logic [6:0] LAST_TICK     = 7'd69;
    localparam logic [6:0] HOLD_RISE     = 7'd1;
    localparam logic [6:0] SHS_FALL      = 7'd30;
    localparam logic [6:0] RESET_FALL    = 7'd31;
    localparam logic [6:0] SHUTTER_START = 7'd32;
    localparam logic [6:0] SHUTTER_RISE  = 7'd36;
    localparam logic [6:0] SHUTTER_END   = 7'd37;
    localparam logic [6:0] READ_FALL     = 7'd38;
    localparam logic [6:0] RESET_RISE    = 7'd40;
    localparam logic [6:0] SHR_RISE      = 7'd41;
    localparam logic [6:0] SHR_FALL      = 7'd50;
    localparam logic [7:0] LAST_ROW      = 8'(ROWS - 1);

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
    // Start synchronizer and edge detector
    // ------------------------------------------------------------------------------

    // The stages are reset low, so a start held high through reset is a
    // request once the reset is released.
    logic [1:0] start_sync;
    logic       start_last;
    logic       request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end

    assign request = start_sync[1] && !start_last;

    // ------------------------------------------------------------------------------
    // Frame state
    // ------------------------------------------------------------------------------

    logic       lead_in;
    logic       pending;
    logic [6:0] tick;
    logic [7:0] read_row;

    logic       next_stby;
    logic       next_lead_in;
    logic       next_pending;
    logic [6:0] next_tick;
    logic [7:0] next_read_row;

    // A frame begins with a lead-in row, a row of the last row's number
    // without samples, whose pixel is held in reset, but for two ticks after
    // the shutter, until tick 40, so that the column and buffer wake onto
    // the reset level. Its shutter releases row 0, as every row's shutter
    // releases the next row. Rows 0 to ROWS - 1 follow. A request during a
    // frame is held and begins the next frame straight after the last row.
    always_comb begin
        next_stby     = stby;
        next_lead_in  = lead_in;
        next_pending  = pending;
        next_tick     = tick;
        next_read_row = read_row;

        if (!enable) begin
            next_stby     = 1'b1;
            next_lead_in  = 1'b0;
            next_pending  = 1'b0;
            next_tick     = 7'd0;
            next_read_row = 8'd0;
        end else if (stby) begin
            next_tick     = 7'd0;
            next_read_row = 8'd0;
            if (request) begin
                next_stby     = 1'b0;
                next_lead_in  = 1'b1;
                next_read_row = LAST_ROW;
            end
        end else if (tick != LAST_TICK) begin
            next_tick    = tick + 7'd1;
            next_pending = pending || request;
        end else if (lead_in) begin
            next_lead_in  = 1'b0;
            next_pending  = pending || request;
            next_tick     = 7'd0;
            next_read_row = 8'd0;
        end else if (read_row != LAST_ROW) begin
            next_pending  = pending || request;
            next_tick     = 7'd0;
            next_read_row = read_row + 8'd1;
        end else if (pending || request) begin
            next_lead_in  = 1'b1;
            next_pending  = 1'b0;
            next_tick     = 7'd0;
            next_read_row = LAST_ROW;
        end else begin
            next_stby     = 1'b1;
            next_tick     = 7'd0;
            next_read_row = 8'd0;
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            lead_in  <= 1'b0;
            pending  <= 1'b0;
            tick     <= 7'd0;
            read_row <= 8'd0;
        end else begin
            lead_in  <= next_lead_in;
            pending  <= next_pending;
            tick     <= next_tick;
            read_row <= next_read_row;
        end

    // ------------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------------

    // The row decoder resets the addressed row's pixel while pix_rst_n is
    // low, and every other row's while hold is high. Once the signal is
    // sampled the read row is reset, which brings the column to the reset
    // level, and row then addresses the next row alone, held in reset, for
    // its shutter. That row is released at tick 36, 64 ticks before its own
    // signal sample, as hold lets the other rows go. The read row is then
    // addressed again, reset for two more ticks and released at tick 40,
    // so that its reset sample, which ends at tick 50, carries the light of
    // only 10 ticks and the column difference holds 54 ticks of it. Both
    // releases start from the reset level, so neither depends on the light
    // of another row, and every pixel is released selected alone. The last
    // row's shutter takes row 0, which the next lead-in resets again. hold
    // rises a tick after the row advances, so that the new read row is
    // never held, and the address changes only while both rows involved
    // stay reset or free, so that no decoder glitch reaches a released row.
    logic       shutter;
    logic [7:0] shutter_row;

    assign shutter     = next_tick >= SHUTTER_START && next_tick < SHUTTER_END;
    assign shutter_row = (next_read_row == LAST_ROW) ? 8'd0 : next_read_row + 8'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            stby      <= 1'b1;
            sel       <= 1'b0;
            pix_rst_n <= 1'b0;
            shs       <= 1'b0;
            shr       <= 1'b0;
            row       <= 8'd0;
            hold      <= 1'b1;
        end else if (next_stby) begin
            stby      <= 1'b1;
            sel       <= 1'b0;
            pix_rst_n <= 1'b0;
            shs       <= 1'b0;
            shr       <= 1'b0;
            row       <= 8'd0;
            hold      <= 1'b1;
        end else if (next_lead_in) begin
            stby      <= 1'b0;
            sel       <= 1'b1;
            pix_rst_n <= !(next_tick < SHUTTER_RISE || next_tick >= READ_FALL && next_tick < RESET_RISE);
            shs       <= 1'b0;
            shr       <= 1'b0;
            row       <= shutter ? shutter_row : next_read_row;
            hold      <= next_tick < SHUTTER_RISE;
        end else begin
            stby      <= 1'b0;
            sel       <= 1'b1;
            pix_rst_n <= !(next_tick >= RESET_FALL && next_tick < SHUTTER_RISE
                           || next_tick >= READ_FALL && next_tick < RESET_RISE);
            shs       <= next_tick < SHS_FALL;
            // The reset line is released slowly to spare the photodiode
            // the reset switch's kick, so shr waits one tick after the read
            // row's release.
            shr       <= next_tick >= SHR_RISE && next_tick < SHR_FALL;
            row       <= shutter ? shutter_row : next_read_row;
            hold      <= next_tick >= HOLD_RISE && next_tick < SHUTTER_RISE;
        end

endmodule
