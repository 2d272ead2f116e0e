// ==============================================================================
// sequencer_tb.sv   self-checking bench of the sequencer and column model
// ==============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD_NS   = 100.0;
    localparam int  ROW_TICKS   = 70;
    localparam int  FIRST_ROWS  = 7;
    localparam int  SECOND_ROWS = 5;
    localparam int  IDLE_TICKS  = 23;
    localparam int  EDGE_ROWS   = 3;
    localparam real NEAR_NS     = 0.010;
    localparam real READ_NS     = 200.0;
    localparam real ROW_S       = ROW_TICKS * PERIOD_NS * 1.0e-9;
    localparam real TICK_S      = PERIOD_NS * 1.0e-9;

    // edges within a row, in clock ticks after shs rises
    localparam int SHS_FALL   = 30;
    localparam int RESET_FALL = 31;
    localparam int RESET_RISE = 35;
    localparam int SHR_RISE   = 36;
    localparam int SHR_FALL   = 66;

    // CDS tolerance against the closed form
    localparam real CDS_ABS = 0.5e-3;
    localparam real CDS_REL = 0.01;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       en    = 1'b0;
    logic       sel;
    logic       pix_rst_n;
    logic       shs;
    logic       shr;
    logic [7:0] row;

    real light = 0.0;
    real pd0, pd1, column, buffer, hold_sig, hold_rst, cds;

    int  failures  = 0;
    int  ticks     = 0;
    real edge_time = 0.0;

    sequencer sequencer (
        .clk (clk), .rst_n (rst_n), .en (en), .sel (sel), .pix_rst_n (pix_rst_n),
        .shs (shs), .shr (shr), .row (row)
    );

    column_model model (
        .sel (sel), .pix_rst_n (pix_rst_n), .shs (shs), .shr (shr), .row0 (row[0]),
        .light (light), .pd0 (pd0), .pd1 (pd1), .column (column), .buffer (buffer),
        .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    always @(posedge clk) begin
        ticks++;
        edge_time = $realtime;
    end

    task automatic fail(string what);
        failures++;
        $display("failure at %0t ns: %s", $time / 1000, what);
    endtask

    // ------------------------------------------------------------------------------
    // Light of each row and its expected CDS output
    // ------------------------------------------------------------------------------

    // A pixel integrates during the row before its read, so the light given in
    // row n is read in row n + 1.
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

    // The follower's static transfer is the model's own, which
    // tests/test_model.py checks against its closed form. The signal sample
    // takes the row's light for one row and dark current from the reset's
    // end (tick 35) two rows back to the signal sample (tick 30). The reset
    // sample takes dark current from tick 35 to tick 66. The dark current's
    // growth with the drop is taken at half the light's drop.
    function automatic real expected_cds(real amperes);
        real light_charge;
        real signal_charge;
        real reset_charge;
        light_charge  = amperes * ROW_S;
        signal_charge = light_charge + (model.i_dark + 0.5 * model.i_dark_slope * drop_of(light_charge))
                        * (2 * ROW_TICKS - RESET_RISE + 30) * TICK_S;
        reset_charge  = model.i_dark * (66 - RESET_RISE) * TICK_S;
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

    // The outputs are registered from the next tick, so after each edge they
    // must show the row's pattern at the tick counter's new value. A start
    // passes through the lead-in at tick 69 with row 0, and a stop clears both
    // counters on the same edge as the outputs.
    logic       was_sel     = 1'b0;
    logic       was_lead_in = 1'b0;
    logic [6:0] was_tick    = 7'd0;
    logic [7:0] was_row     = 8'd0;
    bit         released    = 1'b0;

    task automatic check_state();
        int tick;
        tick = sequencer.tick;
        if (sel === 1'b0) begin
            if (shs !== 1'b0 || shr !== 1'b0 || pix_rst_n !== 1'b1 || row !== 8'd0
                || sequencer.tick !== 7'd0 || sequencer.running !== 1'b0)
                fail($sformatf("stop not clean: shs %b shr %b pix_rst_n %b row %0d tick %0d running %b",
                               shs, shr, pix_rst_n, row, sequencer.tick, sequencer.running));
            was_lead_in = 1'b0;
        end else if (sel === 1'b1) begin
            if (sequencer.running !== 1'b1)
                fail("sel high while the sequencer is stopped");
            if (shs !== (tick < SHS_FALL) || pix_rst_n !== !(tick >= RESET_FALL && tick < RESET_RISE)
                || shr !== (tick >= SHR_RISE && tick < SHR_FALL))
                fail($sformatf("shs %b pix_rst_n %b shr %b do not match tick %0d", shs, pix_rst_n, shr, tick));
            if (!was_sel) begin
                if (tick != ROW_TICKS - 1 || row !== 8'd0)
                    fail($sformatf("start at tick %0d row %0d, not the lead-in", tick, row));
                was_lead_in = 1'b1;
            end else begin
                if (tick != (was_tick + 1) % ROW_TICKS)
                    fail($sformatf("tick went from %0d to %0d", was_tick, tick));
                else if (tick == 0 && row !== (was_lead_in ? 8'd0 : was_row + 8'd1))
                    fail($sformatf("row %0d followed row %0d", row, was_row));
                else if (tick != 0 && row !== was_row)
                    fail($sformatf("row changed from %0d to %0d at tick %0d", was_row, row, tick));
                was_lead_in = 1'b0;
            end
        end else begin
            fail("sel unknown");
        end
        was_sel  = sel;
        was_tick = tick;
        was_row  = row;
    endtask

    // The first edge after the reset's release leaves the reset values.
    always @(posedge clk) begin
        #1;
        if (sequencer.reset_n !== 1'b1) begin
            released = 1'b0;
            was_sel  = 1'b0;
        end else if (!released) begin
            released = 1'b1;
        end else begin
            check_state();
        end
    end

    always @(sel or shs or shr or pix_rst_n or row)
        if (rst_n && $realtime != edge_time)
            fail("output changed between clock edges");

    // ------------------------------------------------------------------------------
    // One row: edges, row counter and CDS output
    // ------------------------------------------------------------------------------

    // Starts just after the clock edge on which the row's shs rose, checks
    // each edge at its tick and the row counter, and ends just after the edge
    // that starts the next row. The CDS output is read 200 ns after shr falls.
    real row_cds;

    task automatic check_row(input int expected_row, input int read, output real output_cds);
        logic shs_seen_fall, reset_seen_fall, reset_seen_rise, shr_seen_rise, shr_seen_fall;
        logic shs_before, reset_before, shr_before;

        if (shs !== 1'b1)
            fail($sformatf("row %0d does not start with shs", expected_row));
        if (row !== expected_row[7:0])
            fail($sformatf("row counter %0d at the row's start, expected %0d", row, expected_row));
        if (sel !== 1'b1)
            fail("sel low at the row's start");

        // next read's light from this row on
        light = light_of(read + 1);

        shs_seen_fall   = 1'b0;
        reset_seen_fall = 1'b0;
        reset_seen_rise = 1'b0;
        shr_seen_rise   = 1'b0;
        shr_seen_fall   = 1'b0;
        row_cds         = 0.0;
        for (int tick = 1; tick < ROW_TICKS; tick++) begin
            shs_before   = shs;
            reset_before = pix_rst_n;
            shr_before   = shr;
            @(posedge clk);
            #1;
            if (sel !== 1'b1)
                fail($sformatf("sel low at tick %0d", tick));
            if (shs !== shs_before) begin
                if (shs === 1'b0 && tick == SHS_FALL) shs_seen_fall = 1'b1;
                else fail($sformatf("shs edge to %b at tick %0d", shs, tick));
            end
            if (pix_rst_n !== reset_before) begin
                if (pix_rst_n === 1'b0 && tick == RESET_FALL) reset_seen_fall = 1'b1;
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
        if (!(shs_seen_fall && reset_seen_fall && reset_seen_rise && shr_seen_rise && shr_seen_fall))
            fail($sformatf("row %0d missed an edge: shs fall %b, reset %b/%b, shr %b/%b", expected_row,
                           shs_seen_fall, reset_seen_fall, reset_seen_rise, shr_seen_rise, shr_seen_fall));

        // the next row starts on the following tick
        @(posedge clk);
        #1;
        if (shs !== 1'b1)
            fail($sformatf("row %0d is not %0d ticks long", expected_row, ROW_TICKS));
    endtask

    // Rows from a start: the first begins with the first shs rise, which
    // must come on clock first_edge.
    task automatic run_rows(input int rows, inout int read, input int first_edge);
        real got;
        real want;
        @(posedge shs);
        if (ticks != first_edge)
            fail($sformatf("first row started on clock %0d, expected %0d", ticks, first_edge));
        #1;
        for (int index = 0; index < rows; index++) begin
            check_row(index, read, got);
            // each pixel's first read after a start follows an unknown history
            if (index >= 2) begin
                want = expected_cds(light_of(read));
                if (got > want + CDS_ABS + CDS_REL * want || got < want - CDS_ABS - CDS_REL * want)
                    fail($sformatf("row %0d: CDS %.2f mV, expected %.2f mV from %.0f pA",
                                   index, 1.0e3 * got, 1.0e3 * want, 1.0e12 * light_of(read)));
                else
                    $display("row %0d: CDS %.2f mV, expected %.2f mV", index, 1.0e3 * got, 1.0e3 * want);
            end
            read++;
        end
    endtask

    // ------------------------------------------------------------------------------
    // en close to a clock edge
    // ------------------------------------------------------------------------------

    // Changes en 10 ps before or after a rising edge and gives the first edge
    // that samples the new level.
    task automatic set_enable_near_edge(input logic level, input bit early, output int sampled);
        if (early) begin
            @(negedge clk);
            #(PERIOD_NS / 2 - NEAR_NS);
        end else begin
            @(posedge clk);
            #(NEAR_NS);
        end
        en      = level;
        sampled = ticks + 1;
    endtask

    // sel follows en on the second edge after the one that samples it.
    task automatic check_enable_latency(input logic level, input int sampled, input string what);
        wait (ticks == sampled + 1);
        #1;
        if (sel !== !level)
            fail($sformatf("%s: sel followed en one clock early", what));
        wait (ticks == sampled + 2);
        #1;
        if (sel !== level)
            fail($sformatf("%s: sel did not follow en two clocks after it was sampled", what));
    endtask

    // Stops the rows at the given tick of the current row, idles, then starts
    // again and checks the new rows from row 0.
    task automatic stop_and_start(input int stop_tick, input bit early, inout int read);
        string where;
        int    sampled;
        where = early ? "10 ps before" : "10 ps after";
        repeat (stop_tick - 1) @(posedge clk);
        set_enable_near_edge(1'b0, early, sampled);
        check_enable_latency(1'b0, sampled, {"en fall ", where, " an edge"});
        repeat (IDLE_TICKS) @(posedge clk);
        set_enable_near_edge(1'b1, early, sampled);
        check_enable_latency(1'b1, sampled, {"en rise ", where, " an edge"});
        run_rows(EDGE_ROWS, read, sampled + 3);
    endtask

    // ------------------------------------------------------------------------------
    // Sequence: reset, rows, an enable cycle, then en near clock edges
    // ------------------------------------------------------------------------------

    initial begin
        int read;
        int sampled;
        read = 0;

        repeat (5) @(posedge clk);
        if (sel !== 1'b0 || pix_rst_n !== 1'b0 || shs !== 1'b0 || shr !== 1'b0)
            fail("outputs not inactive with pix_rst_n low in reset");
        @(negedge clk);
        en    = 1'b1;
        rst_n = 1'b1;

        // two clocks to release the reset, two to pass en, then the lead-in
        run_rows(FIRST_ROWS, read, ticks + 6);

        // disable between rows
        @(negedge clk);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if (sel !== 1'b0 || shs !== 1'b0 || shr !== 1'b0 || pix_rst_n !== 1'b1)
            fail("outputs not idle while disabled");
        repeat (IDLE_TICKS) @(posedge clk);
        @(negedge clk);
        en      = 1'b1;
        sampled = ticks + 1;

        run_rows(SECOND_ROWS, read, sampled + 3);

        // stops in the pixel reset and in the reset sample
        stop_and_start(RESET_FALL + 2, 1'b1, read);
        stop_and_start(SHR_RISE + 10, 1'b0, read);

        // en low across a single edge restarts the row from row 0
        repeat (11) @(posedge clk);
        set_enable_near_edge(1'b0, 1'b1, sampled);
        #(2 * NEAR_NS);
        en = 1'b1;
        check_enable_latency(1'b0, sampled, "en low for one edge");
        wait (ticks == sampled + 3);
        #1;
        if (sel !== 1'b1)
            fail("en low for one edge: no lead-in after the stop");
        run_rows(EDGE_ROWS, read, sampled + 4);

        $display("rows = %0d", read);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stalls gives no summary, which the run reads as a failure.
    initial begin
        #((FIRST_ROWS + SECOND_ROWS + 4 * EDGE_ROWS + 8) * ROW_TICKS * PERIOD_NS + 50000.0);
        $display("sequencer_tb: timed out");
        $finish;
    end

endmodule
