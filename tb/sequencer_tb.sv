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
    localparam real READ_NS     = 200.0;
    localparam real ROW_S       = ROW_TICKS * PERIOD_NS * 1.0e-9;
    localparam real TICK_S      = PERIOD_NS * 1.0e-9;

    // edges within a row, in clock ticks after shs rises
    localparam int SHS_FALL   = 30;
    localparam int RESET_FALL = 31;
    localparam int RESET_RISE = 36;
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

    int failures = 0;
    int ticks    = 0;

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

    always @(posedge clk) ticks++;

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
    // end (tick 36) two rows back to the signal sample (tick 30). The reset
    // sample takes dark current from tick 36 to tick 66. The dark current's
    // growth with the drop is taken at half the light's drop.
    function automatic real expected_cds(real amperes);
        real light_charge;
        real signal_charge;
        real reset_charge;
        light_charge  = amperes * ROW_S;
        signal_charge = light_charge + (model.i_dark + 0.5 * model.i_dark_slope * drop_of(light_charge))
                        * (2 * ROW_TICKS - 36 + 30) * TICK_S;
        reset_charge  = model.i_dark * (66 - 36) * TICK_S;
        return (1.0 + model.inj_slope) * model.buf_gain
               * (model.follower(model.pd_reset_v - drop_of(reset_charge))
                  - model.follower(model.pd_reset_v - drop_of(signal_charge)));
    endfunction

    // ------------------------------------------------------------------------------
    // Samples and reset never overlap
    // ------------------------------------------------------------------------------

    always @(shs or shr or pix_rst_n) begin
        #0;
        if (rst_n && en) begin
            if (shs === 1'b1 && shr === 1'b1)
                fail("shs and shr high together");
            if (shs === 1'b1 && pix_rst_n === 1'b0)
                fail("pixel reset during the signal sample");
            if (shr === 1'b1 && pix_rst_n === 1'b0)
                fail("pixel reset during the reset sample");
        end
    end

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

    // Rows from a start: the first begins with the first shs rise.
    task automatic run_rows(input int rows, inout int read);
        real got;
        real want;
        @(posedge shs);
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
    // Sequence: reset, rows, an enable cycle, rows again
    // ------------------------------------------------------------------------------

    initial begin
        int read;
        int start;
        bit done;
        read = 0;

        repeat (5) @(posedge clk);
        if (sel !== 1'b0 || pix_rst_n !== 1'b0 || shs !== 1'b0 || shr !== 1'b0)
            fail("outputs not inactive with pix_rst_n low in reset");
        @(negedge clk);
        en    = 1'b1;
        rst_n = 1'b1;

        // the first row starts within a few clocks of the reset's release
        start = ticks;
        fork
            begin
                run_rows(FIRST_ROWS, read);
                done = 1'b1;
            end
        join_none
        wait (shs === 1'b1 || ticks > start + 5);
        if (shs !== 1'b1)
            fail("no row within 5 clocks of the reset's release");
        wait (done);
        done = 1'b0;

        // disable between rows
        @(negedge clk);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if (sel !== 1'b0 || shs !== 1'b0 || shr !== 1'b0 || pix_rst_n !== 1'b1)
            fail("outputs not idle while disabled");
        repeat (IDLE_TICKS) @(posedge clk);
        @(negedge clk);
        en = 1'b1;

        run_rows(SECOND_ROWS, read);

        $display("rows = %0d", read);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stalls gives no summary, which the run reads as a failure.
    initial begin
        #((FIRST_ROWS + SECOND_ROWS + 4) * ROW_TICKS * PERIOD_NS + 50000.0);
        $display("sequencer_tb: timed out");
        $finish;
    end

endmodule
