// ==============================================================================
// sequencer_tb.sv   self-checking bench of the sequencer and column model
// ==============================================================================

`timescale 1ns/1ps

module sequencer_tb #(
    parameter int ROWS  = 120,
    parameter bit SHORT = 1'b0
);

    localparam real PERIOD_NS  = 100.0;
    localparam int  ROW_TICKS  = 70;
    localparam int  IDLE_TICKS = 23;
    localparam int  HOLD_TICKS = 3;
    localparam real NEAR_NS    = 0.010;
    localparam real READ_NS    = 200.0;
    localparam real TICK_S     = PERIOD_NS * 1.0e-9;

    // The short run checks edges and counters only, so its model steps once a
    // clock to keep a 256-row frame quick.
    localparam real STEP_NS = SHORT ? PERIOD_NS : 1.0;

    // edges within a row, in clock ticks after shs rises
    localparam int HOLD_RISE     = 1;
    localparam int SHS_FALL      = 30;
    localparam int RESET_FALL    = 31;
    localparam int RESET_RISE    = 35;
    localparam int SHUTTER_START = 36;
    localparam int SHUTTER_FALL  = 37;
    localparam int SHUTTER_RISE  = 39;
    localparam int SHUTTER_END   = 40;
    localparam int SHR_RISE      = 41;
    localparam int SHR_FALL      = 66;

    // Every read is exposed from its shutter's release to its signal sample.
    // Its light falls in the rest of the row before, while the other pixel
    // is read.
    localparam int EXPOSURE_TICKS = ROW_TICKS - SHUTTER_RISE + SHS_FALL;
    localparam int LIGHT_TICKS    = ROW_TICKS - SHUTTER_RISE;

    // CDS tolerance against the closed form
    localparam real CDS_ABS = 0.5e-3;
    localparam real CDS_REL = 0.01;

    // The bench column holds two pixels. With an odd row count the last row
    // and row 0 read the same one, which the lead-in then resets after its
    // shutter.
    if (!SHORT && ROWS % 2 != 0) begin : rows_check
        $error("sequencer_tb: the full run needs an even row count");
    end

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       en    = 1'b0;
    logic       start = 1'b0;
    logic       sel;
    logic       pix_rst_n;
    logic       shs;
    logic       shr;
    logic       stby;
    logic [7:0] row;
    logic       hold;

    real light = 0.0;
    real pd0, pd1, column, buffer, hold_sig, hold_rst, cds;

    int  failures   = 0;
    int  ticks      = 0;
    int  shs_fallen = 0;
    real edge_time  = 0.0;

    sequencer #(.ROWS(ROWS)) sequencer (
        .clk (clk), .rst_n (rst_n), .en (en), .start (start), .sel (sel), .pix_rst_n (pix_rst_n),
        .shs (shs), .shr (shr), .stby (stby), .row (row), .hold (hold)
    );

    // Each pixel is lit only while the other one is read, as the benches'
    // row0 gives it, the read row latched while shs is high.
    logic read_row0 = 1'b0;

    always_latch
        if (shs)
            read_row0 = row[0];

    column_model #(.STEP_NS(STEP_NS)) model (
        .sel (sel), .pix_rst_n (pix_rst_n), .shs (shs), .shr (shr), .row0 (row[0]), .hold (hold), .stby (stby),
        .light0 (read_row0 ? light : 0.0), .light1 (read_row0 ? 0.0 : light), .pd0 (pd0), .pd1 (pd1),
        .column (column), .buffer (buffer), .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    always @(posedge clk) begin
        ticks++;
        edge_time = $realtime;
    end

    task automatic fail(string what);
        failures++;
        $display("failure at %0d ns: %s", $time, what);
    endtask

    // ------------------------------------------------------------------------------
    // Light of each row and its expected CDS output
    // ------------------------------------------------------------------------------

    // The light given in row n is read in row n + 1.
    function automatic real light_of(int read);
        case (read % 5)
            0: return 0.0;
            1: return 120.0e-12;
            2: return 300.0e-12;
            3: return 60.0e-12;
            default: return 520.0e-12;
        endcase
    endfunction

    // c_pd d + c_pd_slope d^2 / 2 = charge
    function automatic real drop_of(real charge);
        if (model.c_pd_slope == 0.0)
            return charge / model.c_pd;
        return (-model.c_pd + $sqrt(model.c_pd * model.c_pd + 2.0 * model.c_pd_slope * charge))
               / model.c_pd_slope;
    endfunction

    // The follower's static transfer is the model's own, which the model's
    // tests check against its closed form. The signal sample takes the light
    // over light_ticks and dark current over the whole exposure. The reset
    // sample takes dark current from its release to shr falling. The dark
    // current's growth with the drop is taken at the light's mean drop over
    // the exposure, whose light falls after its first ticks.
    function automatic real expected_cds(real amperes, int light_ticks);
        real light_charge;
        real mean_drop;
        real signal_charge;
        real reset_charge;
        light_charge  = amperes * light_ticks * TICK_S;
        mean_drop     = drop_of(light_charge) * 0.5 * light_ticks / EXPOSURE_TICKS;
        signal_charge = light_charge + (model.i_dark + model.i_dark_slope * mean_drop) * EXPOSURE_TICKS * TICK_S;
        reset_charge  = model.i_dark * (SHR_FALL - RESET_RISE) * TICK_S;
        return (1.0 + model.inj_slope) * model.buf_gain
               * (model.follower(model.pd_reset_v - drop_of(reset_charge))
                  - model.follower(model.pd_reset_v - drop_of(signal_charge)));
    endfunction

    // ------------------------------------------------------------------------------
    // Samples and reset never overlap
    // ------------------------------------------------------------------------------

    always @(shs or shr or pix_rst_n) begin
        #0;
        if (rst_n) begin
            if (shs === 1'b1 && shr === 1'b1)
                fail("shs and shr high together");
            if (shs === 1'b1 && pix_rst_n === 1'b0)
                fail("pixel reset during the signal sample");
            if (shr === 1'b1 && pix_rst_n === 1'b0)
                fail("pixel reset during the reset sample");
        end
    end

    // ------------------------------------------------------------------------------
    // Outputs against the counters on every clock
    // ------------------------------------------------------------------------------

    // The outputs are registered from the next state, so after each edge they
    // must show the pattern of the new tick. Each step of the state is
    // checked against the one before it and against the synchronized enable
    // and start request that the edge sampled.
    logic was_stby    = 1'b1;
    logic was_lead_in = 1'b0;
    logic was_enable  = 1'b0;
    logic was_request = 1'b0;
    logic was_pending = 1'b0;
    int   was_tick    = 0;
    int   was_row     = 0;
    bit   released    = 1'b0;

    task automatic check_standby(input string what);
        if (stby !== 1'b1 || sel !== 1'b0 || pix_rst_n !== 1'b0 || shs !== 1'b0 || shr !== 1'b0
            || row !== 8'd0 || hold !== 1'b1)
            fail($sformatf("%s: stby %b sel %b pix_rst_n %b shs %b shr %b row %0d hold %b", what, stby, sel,
                           pix_rst_n, shs, shr, row, hold));
    endtask

    // shutter row of a read row, and the row addressed at a tick
    function automatic int shutter_of(input int read_row);
        return (read_row == ROWS - 1) ? 0 : read_row + 1;
    endfunction

    function automatic int address_of(input int read_row, input int tick);
        return (tick >= SHUTTER_START && tick < SHUTTER_END) ? shutter_of(read_row) : read_row;
    endfunction

    function automatic logic reset_of(input int tick);
        return !(tick >= RESET_FALL && tick < RESET_RISE || tick >= SHUTTER_FALL && tick < SHUTTER_RISE);
    endfunction

    function automatic logic hold_of(input int tick);
        return tick >= HOLD_RISE && tick < RESET_RISE;
    endfunction

    // The lead-in holds its pixel in reset from its start.
    function automatic logic lead_reset_of(input int tick);
        return !(tick < RESET_RISE || tick >= SHUTTER_FALL && tick < SHUTTER_RISE);
    endfunction

    task automatic check_state();
        int tick;
        int read_row;
        bit frame_end;
        tick      = sequencer.tick;
        read_row  = sequencer.read_row;
        frame_end = !was_stby && !was_lead_in && was_tick == ROW_TICKS - 1 && was_row == ROWS - 1;

        if (stby === 1'b1) begin
            check_standby("standby not clean");
            if (sequencer.tick !== 7'd0 || sequencer.lead_in !== 1'b0 || sequencer.pending !== 1'b0)
                fail($sformatf("standby with tick %0d lead_in %b pending %b", sequencer.tick,
                               sequencer.lead_in, sequencer.pending));
            if (!was_stby && was_enable === 1'b1 && !frame_end)
                fail($sformatf("frame cut short at row %0d tick %0d with en high", was_row, was_tick));
            if (!was_stby && frame_end && (was_pending || was_request))
                fail("standby after the last row with a start pending");
            if (was_stby && was_enable === 1'b1 && was_request === 1'b1)
                fail("start request in standby ignored");
        end else if (stby === 1'b0) begin
            if (sel !== 1'b1)
                fail("sel low outside standby");
            if (was_enable !== 1'b1)
                fail("frame ran on with en low");

            if (sequencer.lead_in === 1'b1) begin
                if (row !== 8'(address_of(ROWS - 1, tick)) || read_row != ROWS - 1 || shs !== 1'b0
                    || shr !== 1'b0 || pix_rst_n !== lead_reset_of(tick) || hold !== (tick < RESET_RISE))
                    fail($sformatf("lead-in row %0d shs %b shr %b pix_rst_n %b at tick %0d", row, shs, shr,
                                   pix_rst_n, tick));
            end else if (sequencer.lead_in === 1'b0) begin
                if (shs !== (tick < SHS_FALL) || pix_rst_n !== reset_of(tick)
                    || shr !== (tick >= SHR_RISE && tick < SHR_FALL) || hold !== hold_of(tick))
                    fail($sformatf("shs %b pix_rst_n %b shr %b hold %b do not match tick %0d", shs, pix_rst_n,
                                   shr, hold, tick));
                if (row !== 8'(address_of(read_row, tick)))
                    fail($sformatf("row %0d addressed at tick %0d of row %0d", row, tick, read_row));
            end else begin
                fail("lead_in unknown");
            end

            if (was_stby) begin
                if (!(was_enable === 1'b1 && was_request === 1'b1))
                    fail("frame began without a start request");
                if (sequencer.lead_in !== 1'b1 || tick != 0)
                    fail($sformatf("frame began at tick %0d, not the lead-in's start", tick));
            end else if (tick != (was_tick + 1) % ROW_TICKS) begin
                fail($sformatf("tick went from %0d to %0d", was_tick, tick));
            end else if (tick == 0) begin
                if (was_lead_in) begin
                    if (sequencer.lead_in !== 1'b0 || read_row != 0)
                        fail($sformatf("lead-in followed by row %0d", read_row));
                end else if (was_row == ROWS - 1) begin
                    if (!(was_pending || was_request))
                        fail("next frame began without a pending start");
                    if (sequencer.lead_in !== 1'b1)
                        fail("back-to-back frame without its lead-in");
                end else if (sequencer.lead_in !== 1'b0 || read_row != was_row + 1) begin
                    fail($sformatf("row %0d followed row %0d", read_row, was_row));
                end
            end else if (read_row != was_row || sequencer.lead_in !== was_lead_in) begin
                fail($sformatf("row changed from %0d to %0d at tick %0d", was_row, read_row, tick));
            end
        end else begin
            fail("stby unknown");
        end
    endtask

    task automatic record_state();
        was_stby    = stby;
        was_lead_in = sequencer.lead_in;
        was_enable  = sequencer.enable;
        was_request = sequencer.request;
        was_pending = sequencer.pending;
        was_tick    = sequencer.tick;
        was_row     = sequencer.read_row;
    endtask

    // The first edge after the reset's release leaves the reset values.
    always @(posedge clk) begin
        #1;
        if (sequencer.reset_n !== 1'b1) begin
            released = 1'b0;
            check_standby("outputs not in standby in reset");
        end else if (!released) begin
            released = 1'b1;
        end else begin
            check_state();
        end
        record_state();
    end

    always @(sel or shs or shr or pix_rst_n or stby or row or hold)
        if (rst_n && $realtime != edge_time)
            fail("output changed between clock edges");

    // ------------------------------------------------------------------------------
    // Lead-in
    // ------------------------------------------------------------------------------

    // Starts just after the edge that begins the lead-in and ends just after
    // the edge that begins row 0. The last row is addressed, but row 0 from
    // its shutter's start to its end, shs and shr stay low, and pix_rst_n
    // rises at tick 35 and pulses low for the shutter's reset.
    task automatic check_lead_in();
        logic reset_before;
        bit   shutter_seen_rise;
        bit   reset_seen_fall;
        bit   reset_seen_rise;

        if (stby !== 1'b0 || sel !== 1'b1 || pix_rst_n !== 1'b0 || shs !== 1'b0 || shr !== 1'b0
            || row !== 8'(ROWS - 1))
            fail($sformatf("lead-in starts with stby %b sel %b pix_rst_n %b shs %b shr %b row %0d", stby, sel,
                           pix_rst_n, shs, shr, row));

        shutter_seen_rise = 1'b0;
        reset_seen_fall   = 1'b0;
        reset_seen_rise   = 1'b0;
        for (int tick = 1; tick < ROW_TICKS; tick++) begin
            reset_before = pix_rst_n;
            @(posedge clk);
            #1;
            if (stby !== 1'b0 || sel !== 1'b1 || row !== 8'(address_of(ROWS - 1, tick)))
                fail($sformatf("lead-in left at tick %0d: stby %b sel %b row %0d", tick, stby, sel, row));
            if (shs !== 1'b0 || shr !== 1'b0)
                fail($sformatf("sample in the lead-in at tick %0d", tick));
            if (hold !== (tick < RESET_RISE))
                fail($sformatf("lead-in hold %b at tick %0d", hold, tick));
            if (pix_rst_n !== reset_before) begin
                if (pix_rst_n === 1'b1 && tick == RESET_RISE) reset_seen_rise = 1'b1;
                else if (pix_rst_n === 1'b0 && tick == SHUTTER_FALL) reset_seen_fall = 1'b1;
                else if (pix_rst_n === 1'b1 && tick == SHUTTER_RISE) shutter_seen_rise = 1'b1;
                else fail($sformatf("lead-in pix_rst_n edge to %b at tick %0d", pix_rst_n, tick));
            end
        end
        if (!(reset_seen_rise && reset_seen_fall && shutter_seen_rise))
            fail($sformatf("lead-in missed a pix_rst_n edge: reset %b, shutter %b/%b", reset_seen_rise,
                           reset_seen_fall, shutter_seen_rise));

        @(posedge clk);
        #1;
        if (shs !== 1'b1 || row !== 8'd0)
            fail($sformatf("lead-in is not %0d ticks long", ROW_TICKS));
    endtask

    // ------------------------------------------------------------------------------
    // One row: edges, row counter and CDS output
    // ------------------------------------------------------------------------------

    // Starts just after the clock edge on which the row's shs rose, checks
    // each edge at its tick and the row addressed at every tick, and ends
    // just after the edge that ends the row. The CDS output is read 200 ns
    // after shr falls.
    real row_cds;

    task automatic check_row(input int expected_row, input int read, input bit last, output real output_cds);
        logic shs_seen_fall, reset_seen_fall, reset_seen_rise, shr_seen_rise, shr_seen_fall;
        logic shutter_seen_fall, shutter_seen_rise;
        logic shs_before, reset_before, shr_before;

        if (shs !== 1'b1)
            fail($sformatf("row %0d does not start with shs", expected_row));
        if (row !== expected_row[7:0])
            fail($sformatf("row counter %0d at the row's start, expected %0d", row, expected_row));
        if (sel !== 1'b1 || stby !== 1'b0)
            fail("sel low or stby high at the row's start");

        // next read's light from this row on
        light = light_of(read + 1);

        shs_seen_fall     = 1'b0;
        reset_seen_fall   = 1'b0;
        reset_seen_rise   = 1'b0;
        shr_seen_rise     = 1'b0;
        shr_seen_fall     = 1'b0;
        shutter_seen_fall = 1'b0;
        shutter_seen_rise = 1'b0;
        row_cds           = 0.0;
        for (int tick = 1; tick < ROW_TICKS; tick++) begin
            shs_before   = shs;
            reset_before = pix_rst_n;
            shr_before   = shr;
            @(posedge clk);
            #1;
            if (sel !== 1'b1 || stby !== 1'b0)
                fail($sformatf("sel low or stby high at tick %0d", tick));
            if (row !== 8'(address_of(expected_row, tick)) || hold !== hold_of(tick))
                fail($sformatf("row %0d addressed, hold %b, at tick %0d of row %0d", row, hold, tick,
                               expected_row));
            if (shs !== shs_before) begin
                if (shs === 1'b0 && tick == SHS_FALL) begin
                    shs_seen_fall = 1'b1;
                    shs_fallen    = ticks;
                end else begin
                    fail($sformatf("shs edge to %b at tick %0d", shs, tick));
                end
            end
            if (pix_rst_n !== reset_before) begin
                if (pix_rst_n === 1'b0 && tick == RESET_FALL) reset_seen_fall = 1'b1;
                else if (pix_rst_n === 1'b1 && tick == RESET_RISE) reset_seen_rise = 1'b1;
                else if (pix_rst_n === 1'b0 && tick == SHUTTER_FALL) shutter_seen_fall = 1'b1;
                else if (pix_rst_n === 1'b1 && tick == SHUTTER_RISE) shutter_seen_rise = 1'b1;
                else fail($sformatf("pix_rst_n edge to %b at tick %0d", pix_rst_n, tick));
            end
            if (shr !== shr_before) begin
                if (shr === 1'b1 && tick == SHR_RISE) shr_seen_rise = 1'b1;
                else if (shr === 1'b0 && tick == SHR_FALL) shr_seen_fall = 1'b1;
                else fail($sformatf("shr edge to %b at tick %0d", shr, tick));
            end
            if (tick == SHR_FALL)
                fork
                    #(READ_NS) row_cds = cds;
                join_none
        end
        output_cds = row_cds;
        if (!(shs_seen_fall && shutter_seen_fall && shutter_seen_rise && reset_seen_fall && reset_seen_rise
              && shr_seen_rise && shr_seen_fall))
            fail($sformatf("row %0d missed an edge: shs fall %b, shutter %b/%b, reset %b/%b, shr %b/%b",
                           expected_row, shs_seen_fall, shutter_seen_fall, shutter_seen_rise, reset_seen_fall,
                           reset_seen_rise, shr_seen_rise, shr_seen_fall));

        // the next row starts on the following tick
        @(posedge clk);
        #1;
        if (!last && shs !== 1'b1)
            fail($sformatf("row %0d is not %0d ticks long", expected_row, ROW_TICKS));
    endtask

    // ------------------------------------------------------------------------------
    // One frame
    // ------------------------------------------------------------------------------

    // From standby the frame waits for stby to fall, which must come on clock
    // lead_edge. Back to back it starts just after the edge that ended the
    // last frame. It ends just after the edge that follows its last row,
    // which begins the next frame's lead-in when one is pending.
    //
    // Every row's pixel is released by its shutter at tick 39 of the row
    // before its read, row 0's by the lead-in's, so every read is exposed
    // for the same 61 ticks after standby and back to back.
    task automatic run_frame(input int lead_edge, input bit back_to_back, input bit next_pending, inout int read);
        int  lead_start;
        real amperes;
        real got;
        real want;

        if (!back_to_back) begin
            @(negedge stby);
            if (ticks != lead_edge)
                fail($sformatf("stby fell on clock %0d, expected %0d", ticks, lead_edge));
            #1;
        end
        lead_start = ticks;
        light      = light_of(read);
        check_lead_in();
        if (ticks != lead_start + ROW_TICKS)
            fail($sformatf("first shs rose %0d clocks after the lead-in began", ticks - lead_start));

        for (int index = 0; index < ROWS; index++) begin
            check_row(index, read, index == ROWS - 1, got);
            if (index == 0 && shs_fallen != lead_start + ROW_TICKS + SHS_FALL)
                fail($sformatf("first shs fell %0d clocks after the lead-in began", shs_fallen - lead_start));

            if (!SHORT) begin
                amperes = light_of(read);
                want    = expected_cds(amperes, LIGHT_TICKS);
                if (got > want + CDS_ABS + CDS_REL * want || got < want - CDS_ABS - CDS_REL * want)
                    fail($sformatf("row %0d: CDS %.2f mV, expected %.2f mV (%.0f pA over %0d ticks)",
                                   index, 1.0e3 * got, 1.0e3 * want, 1.0e12 * amperes, LIGHT_TICKS));
                else
                    $display("row %0d: CDS %.2f mV, expected %.2f mV", index, 1.0e3 * got, 1.0e3 * want);
            end
            read++;
        end

        if (next_pending) begin
            if (stby !== 1'b0 || sel !== 1'b1 || pix_rst_n !== 1'b0 || shs !== 1'b0 || row !== 8'(ROWS - 1))
                fail("no back-to-back lead-in after the last row");
        end else begin
            check_standby("no standby after the last row");
        end
    endtask

    // ------------------------------------------------------------------------------
    // en and start close to a clock edge
    // ------------------------------------------------------------------------------

    // Changes the input 10 ps before or after a rising edge and gives the
    // first edge that samples the new level.
    task automatic near_edge(input bit early, output int sampled);
        if (early) begin
            @(negedge clk);
            #(PERIOD_NS / 2 - NEAR_NS);
        end else begin
            @(posedge clk);
            #(NEAR_NS);
        end
        sampled = ticks + 1;
    endtask

    task automatic set_enable_near_edge(input logic level, input bit early, output int sampled);
        near_edge(early, sampled);
        en = level;
    endtask

    // A start pulse lasts a few clocks. From standby the frame begins on the
    // second edge after the one that samples it.
    int start_clocks[$];
    int start_hold = 0;

    always @(negedge clk) begin
        if (start_hold > 0) begin
            start_hold--;
            if (start_hold == 0)
                start = 1'b0;
        end
        if (start_clocks.size() > 0 && ticks == start_clocks[0]) begin
            void'(start_clocks.pop_front());
            start      = 1'b1;
            start_hold = HOLD_TICKS;
        end
    end

    task automatic pulse_start_near_edge(input bit early, output int sampled);
        near_edge(early, sampled);
        start      = 1'b1;
        start_hold = HOLD_TICKS;
    endtask

    // pulse of start from the middle of the given clock, in the order given
    task automatic pulse_start_at(input int clock);
        start_clocks.push_back(clock);
    endtask

    // The sequencer enters standby on the second edge after the one that
    // samples en low.
    task automatic check_stop_latency(input int sampled, input string what);
        wait (ticks == sampled + 1);
        #1;
        if (stby !== 1'b0)
            fail($sformatf("%s: standby one clock early", what));
        wait (ticks == sampled + 2);
        #1;
        check_standby({what, ": no standby two clocks after en was sampled"});
    endtask

    // Stays in standby for the given number of clocks, with the model's
    // buffer output held at ground.
    task automatic check_idle(input int clocks, input string what);
        repeat (clocks) begin
            @(posedge clk);
            #1;
            if (stby !== 1'b1)
                fail({what, ": frame began without a start request"});
            else if (buffer != 0.0)
                fail($sformatf("%s: buffer at %.3f mV in standby", what, 1.0e3 * buffer));
        end
    endtask

    // Starts a frame with a start request held during its lead-in, stops it
    // at the given tick of row 1 with en near an edge, and checks that the
    // held request died with the stop. Then starts a whole frame with start
    // near an edge.
    task automatic stop_and_start(input int stop_tick, input bit early, inout int read);
        string where;
        int    sampled;
        int    lead_edge;
        where = early ? "10 ps before" : "10 ps after";

        pulse_start_near_edge(early, sampled);
        lead_edge = sampled + 2;
        pulse_start_at(lead_edge + 20);
        wait (ticks == lead_edge + 2 * ROW_TICKS + stop_tick - 2);
        set_enable_near_edge(1'b0, early, sampled);
        check_stop_latency(sampled, {"en fall ", where, " an edge"});

        // start with en low is no request
        pulse_start_at(ticks + 2);
        repeat (IDLE_TICKS) @(posedge clk);
        set_enable_near_edge(1'b1, early, sampled);
        check_idle(2 * ROW_TICKS, {"en rise ", where, " an edge"});

        pulse_start_near_edge(early, sampled);
        run_frame(sampled + 2, 1'b0, 1'b0, read);
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    task automatic reset_at_once(input string what);
        @(negedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #1;
        check_standby({what, ": no standby at once"});
        repeat (HOLD_TICKS) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Frames from standby, a start in a lead-in and in a row, two starts in
    // one frame, resets, en stops and a one-edge en drop. The short run
    // takes one frame and one back to back.
    initial begin
        int read;
        int sampled;
        int lead_edge;
        read = 0;

        start = !SHORT;
        repeat (5) @(posedge clk);
        #1;
        check_standby("outputs not in standby in reset");

        if (SHORT) begin
            @(negedge clk);
            en    = 1'b1;
            rst_n = 1'b1;
            check_idle(IDLE_TICKS, "after reset");
            pulse_start_near_edge(1'b0, sampled);
            lead_edge = sampled + 2;
            pulse_start_at(lead_edge + 20);
            run_frame(lead_edge, 1'b0, 1'b1, read);
            run_frame(0, 1'b1, 1'b0, read);
            check_idle(IDLE_TICKS, "after the frames");
        end else begin
            // A start held high through reset is a request. Two clocks
            // release the reset and two pass en and start.
            @(negedge clk);
            en         = 1'b1;
            start_hold = 10;
            rst_n      = 1'b1;
            run_frame(ticks + 5, 1'b0, 1'b0, read);
            check_idle(IDLE_TICKS, "after the first frame");

            // a start in the lead-in, one in row 2, then two in one frame
            pulse_start_near_edge(1'b1, sampled);
            lead_edge = sampled + 2;
            pulse_start_at(lead_edge + 20);
            pulse_start_at(lead_edge + (ROWS + 1) * ROW_TICKS + 3 * ROW_TICKS + 10);
            pulse_start_at(lead_edge + 2 * (ROWS + 1) * ROW_TICKS + 2 * ROW_TICKS + 10);
            pulse_start_at(lead_edge + 2 * (ROWS + 1) * ROW_TICKS + 4 * ROW_TICKS + 50);
            run_frame(lead_edge, 1'b0, 1'b1, read);
            run_frame(0, 1'b1, 1'b1, read);
            run_frame(0, 1'b1, 1'b1, read);
            run_frame(0, 1'b1, 1'b0, read);
            check_idle(IDLE_TICKS, "after the back-to-back frames");

            // reset in standby, then in row 1 with a start held
            reset_at_once("reset in standby");
            check_idle(IDLE_TICKS, "after the reset in standby");
            pulse_start_near_edge(1'b0, sampled);
            lead_edge = sampled + 2;
            pulse_start_at(lead_edge + 20);
            wait (ticks == lead_edge + 2 * ROW_TICKS + 40);
            reset_at_once("reset in row 1");
            check_idle(2 * ROW_TICKS, "after the reset in row 1");
            pulse_start_near_edge(1'b1, sampled);
            run_frame(sampled + 2, 1'b0, 1'b0, read);

            // stops in the pixel reset and in the reset sample
            stop_and_start(RESET_FALL + 2, 1'b1, read);
            stop_and_start(SHR_RISE + 10, 1'b0, read);

            // en low across a single edge in the lead-in
            pulse_start_near_edge(1'b0, sampled);
            lead_edge = sampled + 2;
            wait (ticks == lead_edge + 11);
            set_enable_near_edge(1'b0, 1'b1, sampled);
            #(2 * NEAR_NS);
            en = 1'b1;
            check_stop_latency(sampled, "en low for one edge");
            check_idle(ROW_TICKS, "after en low for one edge");
            pulse_start_near_edge(1'b1, sampled);
            run_frame(sampled + 2, 1'b0, 1'b0, read);
        end

        $display("rows = %0d", read);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stalls gives no summary, which the run reads as a failure.
    initial begin
        #((SHORT ? 2 * (ROWS + 1) + 4 : 16 * (ROWS + 1) + 16) * ROW_TICKS * PERIOD_NS + 50000.0);
        $display("sequencer_tb: timed out");
        $finish;
    end

endmodule
