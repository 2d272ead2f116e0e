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
    localparam int SHUTTER_START = 32;
    localparam int SHUTTER_RISE  = 36;
    localparam int SHUTTER_END   = 37;
    localparam int READ_FALL     = 38;
    localparam int RESET_RISE    = 40;
    localparam int SHR_RISE      = 41;
    localparam int SHR_FALL      = 50;

    // Every read is exposed from its shutter's release in the row before to
    // its signal sample, and its reset sample from its release to shr
    // falling.
    localparam int EARLY_TICKS    = ROW_TICKS - SHUTTER_RISE;
    localparam int EXPOSURE_TICKS = EARLY_TICKS + SHS_FALL;
    localparam int RESET_TICKS    = SHR_FALL - RESET_RISE;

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
    int  reads      = 0;
    real edge_time  = 0.0;

    sequencer #(.ROWS(ROWS)) sequencer (
        .clk (clk), .rst_n (rst_n), .en (en), .start (start), .sel (sel), .pix_rst_n (pix_rst_n),
        .shs (shs), .shr (shr), .stby (stby), .row (row), .hold (hold)
    );

    // Both pixels take the same light at all times.
    column_model #(.STEP_NS(STEP_NS)) model (
        .sel (sel), .pix_rst_n (pix_rst_n), .shs (shs), .shr (shr), .row0 (row[0]), .hold (hold), .stby (stby),
        .light0 (light), .light1 (light), .pd0 (pd0), .pd1 (pd1),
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
    // Light of each slot and its expected CDS output
    // ------------------------------------------------------------------------------

    // Light of each row slot, lead-ins included. Eight lights against the
    // five slots of a four-row frame give every row each pair of lights in
    // turn: dark, lit through both rows, and lit in only one of them.
    function automatic real light_of(int slot);
        case (slot % 8)
            0:       return 0.0;
            1:       return 0.0;
            2:       return 120.0e-12;
            3:       return 300.0e-12;
            4:       return 300.0e-12;
            5:       return 60.0e-12;
            6:       return 520.0e-12;
            default: return 520.0e-12;
        endcase
    endfunction

    // Steps the light 0.5 ns after the edge that starts the next slot and
    // returns 1 ns after the edge. A step on a whole ns would race the
    // model's own 1 ns step, so the light is set between two of them and the
    // model takes it from the edge on.
    task automatic next_slot(input real amperes);
        @(posedge clk);
        #(0.5);
        light = amperes;
        #(0.5);
    endtask

    // c_pd d + c_pd_slope d^2 / 2 = charge
    function automatic real drop_of(real charge);
        if (model.c_pd_slope == 0.0)
            return charge / model.c_pd;
        return (-model.c_pd + $sqrt(model.c_pd * model.c_pd + 2.0 * model.c_pd_slope * charge))
               / model.c_pd_slope;
    endfunction

    // The follower's static transfer is the model's own, which the model's
    // tests check against its closed form. The signal sample takes the row
    // before's light over the exposure's early ticks and the read row's
    // light over the rest. The reset sample takes the read row's light from
    // its release to shr falling. Both take dark current over their whole
    // time, its growth with the drop taken at the drop of the mean light
    // charge.
    function automatic real expected_cds(real early_light, real late_light);
        real early_charge;
        real late_charge;
        real mean_charge;
        real signal_charge;
        real reset_light;
        real reset_charge;
        early_charge  = early_light * EARLY_TICKS * TICK_S;
        late_charge   = late_light * SHS_FALL * TICK_S;
        mean_charge   = (0.5 * early_charge * EARLY_TICKS + (early_charge + 0.5 * late_charge) * SHS_FALL)
                        / EXPOSURE_TICKS;
        signal_charge = early_charge + late_charge
                        + (model.i_dark + model.i_dark_slope * drop_of(mean_charge)) * EXPOSURE_TICKS * TICK_S;
        reset_light   = late_light * RESET_TICKS * TICK_S;
        reset_charge  = reset_light
                        + (model.i_dark + model.i_dark_slope * drop_of(0.5 * reset_light)) * RESET_TICKS * TICK_S;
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
        return !(tick >= RESET_FALL && tick < SHUTTER_RISE || tick >= READ_FALL && tick < RESET_RISE);
    endfunction

    function automatic logic hold_of(input int tick);
        return tick >= HOLD_RISE && tick < SHUTTER_RISE;
    endfunction

    // The lead-in holds its pixels in reset from its start.
    function automatic logic lead_reset_of(input int tick);
        return !(tick < SHUTTER_RISE || tick >= READ_FALL && tick < RESET_RISE);
    endfunction

    function automatic logic lead_hold_of(input int tick);
        return tick < SHUTTER_RISE;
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
                    || shr !== 1'b0 || pix_rst_n !== lead_reset_of(tick) || hold !== lead_hold_of(tick))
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
    // the edge that begins row 0, whose light it then sets. The last row is
    // addressed, but row 0 for its shutter, and shs and shr stay low.
    // pix_rst_n rises at tick 36 to release row 0 and pulses low for two
    // ticks once the last row is addressed again.
    task automatic check_lead_in(input real next_light);
        logic reset_before;
        bit   shutter_seen_rise;
        bit   read_seen_fall;
        bit   reset_seen_rise;

        if (stby !== 1'b0 || sel !== 1'b1 || pix_rst_n !== 1'b0 || shs !== 1'b0 || shr !== 1'b0
            || row !== 8'(ROWS - 1))
            fail($sformatf("lead-in starts with stby %b sel %b pix_rst_n %b shs %b shr %b row %0d", stby, sel,
                           pix_rst_n, shs, shr, row));

        shutter_seen_rise = 1'b0;
        read_seen_fall    = 1'b0;
        reset_seen_rise   = 1'b0;
        for (int tick = 1; tick < ROW_TICKS; tick++) begin
            reset_before = pix_rst_n;
            @(posedge clk);
            #1;
            if (stby !== 1'b0 || sel !== 1'b1 || row !== 8'(address_of(ROWS - 1, tick)))
                fail($sformatf("lead-in left at tick %0d: stby %b sel %b row %0d", tick, stby, sel, row));
            if (shs !== 1'b0 || shr !== 1'b0)
                fail($sformatf("sample in the lead-in at tick %0d", tick));
            if (hold !== lead_hold_of(tick))
                fail($sformatf("lead-in hold %b at tick %0d", hold, tick));
            if (pix_rst_n !== reset_before) begin
                if (pix_rst_n === 1'b1 && tick == SHUTTER_RISE) shutter_seen_rise = 1'b1;
                else if (pix_rst_n === 1'b0 && tick == READ_FALL) read_seen_fall = 1'b1;
                else if (pix_rst_n === 1'b1 && tick == RESET_RISE) reset_seen_rise = 1'b1;
                else fail($sformatf("lead-in pix_rst_n edge to %b at tick %0d", pix_rst_n, tick));
            end
        end
        if (!(shutter_seen_rise && read_seen_fall && reset_seen_rise))
            fail($sformatf("lead-in missed a pix_rst_n edge: shutter %b, reset %b/%b", shutter_seen_rise,
                           read_seen_fall, reset_seen_rise));

        next_slot(next_light);
        if (shs !== 1'b1 || row !== 8'd0)
            fail($sformatf("lead-in is not %0d ticks long", ROW_TICKS));
    endtask

    // ------------------------------------------------------------------------------
    // One row: edges, row counter and CDS output
    // ------------------------------------------------------------------------------

    // Starts just after the clock edge on which the row's shs rose, checks
    // each edge at its tick and the row addressed at every tick, and ends
    // just after the edge that ends the row, having set the next slot's
    // light. The CDS output is read 200 ns after shr falls.
    real row_cds;

    task automatic check_row(input int expected_row, input int slot, input bit last, output real output_cds);
        logic shs_seen_fall, reset_seen_fall, reset_seen_rise, shr_seen_rise, shr_seen_fall;
        logic shutter_seen_rise, read_seen_fall;
        logic shs_before, reset_before, shr_before;

        if (shs !== 1'b1)
            fail($sformatf("row %0d does not start with shs", expected_row));
        if (row !== expected_row[7:0])
            fail($sformatf("row counter %0d at the row's start, expected %0d", row, expected_row));
        if (sel !== 1'b1 || stby !== 1'b0)
            fail("sel low or stby high at the row's start");

        shs_seen_fall     = 1'b0;
        reset_seen_fall   = 1'b0;
        shutter_seen_rise = 1'b0;
        read_seen_fall    = 1'b0;
        reset_seen_rise   = 1'b0;
        shr_seen_rise     = 1'b0;
        shr_seen_fall     = 1'b0;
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
                else if (pix_rst_n === 1'b1 && tick == SHUTTER_RISE) shutter_seen_rise = 1'b1;
                else if (pix_rst_n === 1'b0 && tick == READ_FALL) read_seen_fall = 1'b1;
                else if (pix_rst_n === 1'b1 && tick == RESET_RISE) reset_seen_rise = 1'b1;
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
        if (!(shs_seen_fall && reset_seen_fall && shutter_seen_rise && read_seen_fall && reset_seen_rise
              && shr_seen_rise && shr_seen_fall))
            fail($sformatf("row %0d missed an edge: shs fall %b, reset %b, shutter %b, read %b/%b, shr %b/%b",
                           expected_row, shs_seen_fall, reset_seen_fall, shutter_seen_rise, read_seen_fall,
                           reset_seen_rise, shr_seen_rise, shr_seen_fall));

        // the next row starts on the following tick
        next_slot(light_of(slot + 1));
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
    // Every row's pixel is released by its shutter at tick 36 of the row
    // before its read, row 0's by the lead-in's, so every read is exposed
    // for the same 64 ticks after standby and back to back. The lead-in
    // takes slot and row n slot + n + 1.
    task automatic run_frame(input int lead_edge, input bit back_to_back, input bit next_pending, inout int slot);
        int  lead_start;
        real early_light;
        real late_light;
        real got;
        real want;

        if (!back_to_back) begin
            @(negedge stby);
            if (ticks != lead_edge)
                fail($sformatf("stby fell on clock %0d, expected %0d", ticks, lead_edge));
            #1;
        end
        lead_start = ticks;
        light      = light_of(slot);
        check_lead_in(light_of(slot + 1));
        if (ticks != lead_start + ROW_TICKS)
            fail($sformatf("first shs rose %0d clocks after the lead-in began", ticks - lead_start));

        for (int index = 0; index < ROWS; index++) begin
            check_row(index, slot + index + 1, index == ROWS - 1, got);
            if (index == 0 && shs_fallen != lead_start + ROW_TICKS + SHS_FALL)
                fail($sformatf("first shs fell %0d clocks after the lead-in began", shs_fallen - lead_start));

            if (!SHORT) begin
                early_light = light_of(slot + index);
                late_light  = light_of(slot + index + 1);
                want        = expected_cds(early_light, late_light);
                if (got > want + CDS_ABS + CDS_REL * want || got < want - CDS_ABS - CDS_REL * want)
                    fail($sformatf("row %0d: CDS %.2f mV, expected %.2f mV (%.0f pA, then %.0f pA)",
                                   index, 1.0e3 * got, 1.0e3 * want, 1.0e12 * early_light, 1.0e12 * late_light));
                else
                    $display("row %0d: CDS %.2f mV, expected %.2f mV", index, 1.0e3 * got, 1.0e3 * want);
            end
            reads++;
        end
        slot += ROWS + 1;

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
    task automatic stop_and_start(input int stop_tick, input bit early, inout int slot);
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
        run_frame(sampled + 2, 1'b0, 1'b0, slot);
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
        int slot;
        int sampled;
        int lead_edge;
        slot = 0;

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
            run_frame(lead_edge, 1'b0, 1'b1, slot);
            run_frame(0, 1'b1, 1'b0, slot);
            check_idle(IDLE_TICKS, "after the frames");
        end else begin
            // A start held high through reset is a request. Two clocks
            // release the reset and two pass en and start.
            @(negedge clk);
            en         = 1'b1;
            start_hold = 10;
            rst_n      = 1'b1;
            run_frame(ticks + 5, 1'b0, 1'b0, slot);
            check_idle(IDLE_TICKS, "after the first frame");

            // a start in the lead-in, one in row 2, then two in one frame
            pulse_start_near_edge(1'b1, sampled);
            lead_edge = sampled + 2;
            pulse_start_at(lead_edge + 20);
            pulse_start_at(lead_edge + (ROWS + 1) * ROW_TICKS + 3 * ROW_TICKS + 10);
            pulse_start_at(lead_edge + 2 * (ROWS + 1) * ROW_TICKS + 2 * ROW_TICKS + 10);
            pulse_start_at(lead_edge + 2 * (ROWS + 1) * ROW_TICKS + 4 * ROW_TICKS + 50);
            run_frame(lead_edge, 1'b0, 1'b1, slot);
            run_frame(0, 1'b1, 1'b1, slot);
            run_frame(0, 1'b1, 1'b1, slot);
            run_frame(0, 1'b1, 1'b0, slot);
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
            run_frame(sampled + 2, 1'b0, 1'b0, slot);

            // stops in the shutter and in the reset sample
            stop_and_start(SHUTTER_START + 2, 1'b1, slot);
            stop_and_start(SHR_RISE + 4, 1'b0, slot);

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
            run_frame(sampled + 2, 1'b0, 1'b0, slot);
        end

        $display("rows = %0d", reads);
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
