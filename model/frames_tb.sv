// ==============================================================================
// frames_tb.sv   sequencer and column model over two frames
// ==============================================================================

`timescale 1ns/1ps

module column_frames_tb;

    localparam int  ROWS      = 4;
    localparam real PERIOD_NS = 100.0;
    localparam real PULSE_NS  = 300.0;
    localparam real READ_NS   = 200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic       sel;
    logic       pix_rst_n;
    logic       shs;
    logic       shr;
    logic       stby;
    logic [7:0] row;
    logic       hold;

    real light0 = 0.0;
    real light1 = 0.0;
    real pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    real column_signal;
    real column_reset;
    int  pixel;

    // frame bench times in s and its photocurrent in A
    real ramp_s;
    real reset_s;
    real start1_s;
    real start2_s;
    real swap_s;
    real light_a;
    real stop_s;

    sequencer #(.ROWS (ROWS)) sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (en),
        .start        (start),
        .sel          (sel),
        .pix_rst_n    (pix_rst_n),
        .shs          (shs),
        .shr          (shr),
        .stby         (stby),
        .row          (row),
        .hold         (hold)
    );

    column_model model (
        .sel          (sel),
        .pix_rst_n    (pix_rst_n),
        .shs          (shs),
        .shr          (shr),
        .row0         (row[0]),
        .hold         (hold),
        .stby         (stby),
        .light0       (light0),
        .light1       (light1),
        .pd0          (pd0),
        .pd1          (pd1),
        .column       (column),
        .buffer       (buffer),
        .hold_sig     (hold_sig),
        .hold_rst     (hold_rst),
        .cds          (cds)
    );

    // ------------------------------------------------------------------------------
    // Frame bench times
    // ------------------------------------------------------------------------------

    task automatic need(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value))
            $fatal(1, "frames_tb: no +%s given", name);
        if (value != value || value < 0.0 || value > 1.0)
            $fatal(1, "frames_tb: +%s=%g is out of range", name, value);
    endtask

    initial begin
        need("ramp", ramp_s);
        need("t_reset", reset_s);
        need("t_start1", start1_s);
        need("t_start2", start2_s);
        need("t_swap", swap_s);
        need("light", light_a);
        need("t_stop", stop_s);
        if (!(ramp_s < reset_s && reset_s < start1_s && start1_s < start2_s && start2_s < stop_s
              && swap_s < start2_s))
            $fatal(1, "frames_tb: the ramp, reset, starts, swap and stop are out of order");

        fork
            clock();
            controls();
            lights();
            finish();
        join_none
    end

    // ------------------------------------------------------------------------------
    // Clock, enable, reset and start
    // ------------------------------------------------------------------------------

    task automatic clock();
        #(ramp_s * 1.0e9);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    endtask

    // en ramps with the supplies in the deck and crosses the bridge's
    // mid-supply threshold halfway up.
    task automatic controls();
        #(ramp_s * 0.5e9) en = 1'b1;
        #(reset_s * 1.0e9 - $realtime) rst_n = 1'b1;
        #(start1_s * 1.0e9 - $realtime) start = 1'b1;
        #(PULSE_NS) start = 1'b0;
        #(start2_s * 1.0e9 - $realtime) start = 1'b1;
        #(PULSE_NS) start = 1'b0;
    endtask

    // ------------------------------------------------------------------------------
    // Light
    // ------------------------------------------------------------------------------

    // Pixel 1 is lit until the swap and pixel 0 after it, both through their
    // own reads.
    task automatic lights();
        light1 = light_a;
        #(swap_s * 1.0e9);
        light0 = light_a;
        light1 = 0.0;
    endtask

    task automatic finish();
        #(stop_s * 1.0e9);
        $display("model_end = %.6e", $realtime * 1.0e-9);
        $finish;
    endtask

    // ------------------------------------------------------------------------------
    // Rows
    // ------------------------------------------------------------------------------

    // A control leaving x at reset is no sample.
    logic shs_last = 1'b0;
    logic shr_last = 1'b0;

    always @(shs) begin
        if (shs === 1'b0 && shs_last === 1'b1) begin
            column_signal = column;
            pixel         = row[0];
        end
        shs_last = shs;
    end

    always @(shr) begin
        if (shr === 1'b0 && shr_last === 1'b1) begin
            column_reset = column;
            #(READ_NS);
            $display("row pixel=%0d column_signal=%.9f column_reset=%.9f held_signal=%.9f held_reset=%.9f",
                     pixel, column_signal, column_reset, hold_sig, hold_rst);
        end
        shr_last = shr;
    end

endmodule
