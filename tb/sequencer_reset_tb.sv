// ==============================================================================
// sequencer_reset_tb.sv   reset test of the row sequencer
// ==============================================================================

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD      = 100.0;
    localparam int  RESET_EDGES = 20;
    localparam int  START_EDGES = 5;
    localparam int  RUN_EDGES   = 3 * 70 + 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       start;
    logic       sel;
    logic       pix_rst_n;
    logic       shs;
    logic       shr;
    logic       stby;
    logic [7:0] row;
    logic       hold;

    int unknowns = 0;
    int wrong    = 0;
    int checked  = 0;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .start     (start),
        .sel       (sel),
        .pix_rst_n (pix_rst_n),
        .shs       (shs),
        .shr       (shr),
        .stby      (stby),
        .row       (row),
        .hold      (hold)
    );

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    // A reduction over the outputs is x when any bit is x or z. The enable and
    // start synchronizers are included because en and start are unknown while
    // the reset holds.
    function automatic bit any_unknown();
        return (^{sel, pix_rst_n, shs, shr, stby, row, hold, dut.enable_sync, dut.start_sync, dut.start_last})
               === 1'bx;
    endfunction

    task automatic check_known(string phase);
        checked++;
        if (any_unknown()) begin
            unknowns++;
            $display({"unknown value %s at %0d ns: sel=%b pix_rst_n=%b shs=%b shr=%b stby=%b row=%b hold=%b ",
                      "enable_sync=%b start_sync=%b start_last=%b"},
                     phase, $time, sel, pix_rst_n, shs, shr, stby, row, hold, dut.enable_sync, dut.start_sync,
                     dut.start_last);
        end
    endtask

    task automatic check_reset_values();
        if ({sel, pix_rst_n, shs, shr, stby, row, hold} !== {1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 8'd0, 1'b1}) begin
            wrong++;
            $display("wrong reset value at %0d ns: sel=%b pix_rst_n=%b shs=%b shr=%b stby=%b row=%b hold=%b",
                     $time, sel, pix_rst_n, shs, shr, stby, row, hold);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    // The enable and start are unknown at first, as they may be while the
    // chip powers up, so the reset alone must set every output.
    initial begin
        rst_n = 1'b0;
        en    = 1'bx;
        start = 1'bx;

        repeat (RESET_EDGES) begin
            @(posedge clk);
            #1;
            check_known("in reset");
            check_reset_values();
        end

        en    = 1'b1;
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (START_EDGES) begin
            @(posedge clk);
            #1;
            check_known("after release");
        end

        // a frame from the lead-in into its rows
        start = 1'b1;
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #1;
            check_known("in a frame");
        end

        // reset asserted between clock edges takes effect at once
        @(negedge clk);
        #10;
        rst_n = 1'b0;
        #1;
        check_known("on assertion");
        check_reset_values();

        $display("checks = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_wrong_values = %0d", wrong);
        $finish;
    end

endmodule
