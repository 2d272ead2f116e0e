// ==============================================================================
// known_tb.sv   column model against its closed forms
// ==============================================================================

`timescale 1ns/1ps

module known_tb;

    logic sel       = 1'b0;
    logic pix_rst_n = 1'b0;
    logic shs       = 1'b0;
    logic shr       = 1'b0;
    logic row0      = 1'b1;
    real  light     = 0.0;
    real  pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    real  level;
    real  high;

    column_model model (
        .sel (sel), .pix_rst_n (pix_rst_n), .shs (shs), .shr (shr), .row0 (row0), .hold (1'b0),
        .light0 (light), .light1 (0.0), .pd0 (pd0), .pd1 (pd1), .column (column), .buffer (buffer),
        .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );

    initial begin
        // both pixels reset, then pixel 0 integrates 500 pA for 10 us while
        // pixel 1 is read
        #1000 pix_rst_n = 1'b1;
        sel = 1'b1;
        light = 500.0e-12;
        #10000 light = 0.0;
        $display("pd0 = %.9e", pd0);
        $display("pd1 = %.9e", pd1);

        // pixel 0 read and settled, then sampled
        sel  = 1'b1;
        row0 = 1'b0;
        #5000;
        $display("column_read = %.9e", column);
        $display("buffer_read = %.9e", buffer);
        shs = 1'b1;
        #100 shs = 1'b0;
        #10;
        $display("buffer_sampled = %.9e", buffer);
        $display("hold_sig = %.9e", hold_sig);

        // pixel 1 read: the column rises at once, the follower by its time constant
        level = buffer;
        row0  = 1'b1;
        #(model.buf_tau * 1.0e9);
        $display("buffer_rise_start = %.9e", level);
        $display("buffer_after_tau = %.9e", buffer);
        #5000;
        $display("buffer_high = %.9e", buffer);
        $display("column_at_reset = %.9e", column);

        // pixel 0 again: the column falls at the column source's slew
        high = column;
        row0 = 1'b0;
        #100;
        $display("column_fall_start = %.9e", high);
        $display("column_after_100ns = %.9e", column);
        $display("cds = %.9e", cds);
        $finish;
    end

endmodule
