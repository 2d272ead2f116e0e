// ==============================================================================
// rows_tb.sv   sequencer and column model over a light schedule
// ==============================================================================

`timescale 1ns/1ps

module column_rows_tb;

    // same supply ramp, clock and reset release as the transistor column
    localparam real RAMP_NS    = 5000.0;
    localparam real RELEASE_NS = RAMP_NS + 2050.0;
    localparam real PERIOD_NS  = 100.0;
    localparam real READ_NS    = 200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       sel;
    logic       pix_rst_n;
    logic       shs;
    logic       shr;
    logic [7:0] row;
    logic       hold;

    real light = 0.0;
    real pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    real stop_s;
    real column_signal;
    real column_reset;
    int  pixel;
    string light_path;

    // As on transistors, start follows en, so one frame starts once the reset
    // is released, and the column is kept awake with the sequencer's stby
    // left open.
    sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .start     (en),
        .sel       (sel),
        .pix_rst_n (pix_rst_n),
        .shs       (shs),
        .shr       (shr),
        .stby      (),
        .row       (row),
        .hold      (hold)
    );

    // Both pixels take the same light at all times, as on transistors.
    column_model model (
        .sel       (sel),
        .pix_rst_n (pix_rst_n),
        .shs       (shs),
        .shr       (shr),
        .row0      (row[0]),
        .hold      (hold),
        .stby      (1'b0),
        .light0    (light),
        .light1    (light),
        .pd0       (pd0),
        .pd1       (pd1),
        .column    (column),
        .buffer    (buffer),
        .hold_sig  (hold_sig),
        .hold_rst  (hold_rst),
        .cds       (cds)
    );

    // ------------------------------------------------------------------------------
    // Clock, enable and reset
    // ------------------------------------------------------------------------------

    initial begin
        #(RAMP_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        #(RAMP_NS / 2) en = 1'b1;
        #(RELEASE_NS - RAMP_NS / 2) rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------------
    // Light schedule
    // ------------------------------------------------------------------------------

    // Lines of 'seconds amperes', each a step of the photocurrent.
    initial begin
        int  file;
        int  line_number;
        real at_s;
        real amperes;
        string line;

        if (!$value$plusargs("light=%s", light_path))
            $fatal(1, "rows_tb: no +light=FILE given");
        if (!$value$plusargs("stop=%f", stop_s))
            $fatal(1, "rows_tb: no +stop=SECONDS given");
        file = $fopen(light_path, "r");
        if (file == 0)
            $fatal(1, "rows_tb: light schedule %s can't be opened", light_path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            line_number++;
            if (line.len() == 0 || line == "\n")
                continue;
            if ($sscanf(line, "%f %f", at_s, amperes) != 2)
                $fatal(1, "rows_tb: %s line %0d can't be read: %s", light_path, line_number, line);
            if (at_s * 1.0e9 < $realtime)
                $fatal(1, "rows_tb: %s line %0d goes back in time", light_path, line_number);
            #(at_s * 1.0e9 - $realtime);
            light = amperes;
        end
        $fclose(file);
    end

    initial begin
        #1;
        #(stop_s * 1.0e9 - 1.0);
        $display("model_end = %.6e", $realtime * 1.0e-9);
        $finish;
    end

    // ------------------------------------------------------------------------------
    // Rows
    // ------------------------------------------------------------------------------

    // Signal hold while it tracks the step at a row start. Each probe is read
    // half a model step late, after the model's update at the probe time, so
    // its value does not hang on the scheduler's order.
    task automatic probe_hold(input real step_ns);
        fork
            begin
                show_hold(step_ns, 300.0);
                show_hold(step_ns, 600.0);
                show_hold(step_ns, 1000.0);
            end
        join_none
    endtask

    task automatic show_hold(input real step_ns, input real after_ns);
        #(step_ns + after_ns + 0.5 * model.STEP_NS - $realtime);
        $display("probe pixel=%0d step=%.9e after=%.3e hold_sig=%.9f",
                 row[0], step_ns * 1.0e-9, after_ns * 1.0e-9, hold_sig);
    endtask

    // A control leaving x at reset is no sample.
    logic shs_last = 1'b0;
    logic shr_last = 1'b0;

    always @(shs) begin
        if (shs === 1'b1 && shs_last === 1'b0)
            probe_hold($realtime);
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
