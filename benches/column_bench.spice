* ==============================================================================
* column_bench.spice   sequenced two-pixel column for whole-column benches
* ==============================================================================

* The deck defines light(t), the photocurrent in A of each pixel.

* ------------------------------------------------------------------------------
* Supplies and bias references
* ------------------------------------------------------------------------------

.param ramp = 5u
.param ibias_col = 250n
.param ibias_buf = 200n

vdd  vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd vdd_source vdd 1
vddl vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl vddl_source vddl 1
* The row drivers sit at the array's edge and serve every column, so they
* draw from a source of their own at the analog supply's voltage.
vdda vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 1
icol vdd ibias_col {ibias_col}
ibuf vdd ibias_buf {ibias_buf}

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------

* The clock rises on whole 100 ns, and the reset is released at a falling
* edge, clear of every rising one.
vclk clk_src 0 pulse(0 {vdd_logic} {ramp} 1n 1n 49n 100n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {ramp + 2.05u} 0 {ramp + 2.051u} {vdd_logic})
rrst rst_src rst_n 1k
ven  en 0 pwl(0 0 {ramp} {vdd_logic})

* ------------------------------------------------------------------------------
* Sequencer and column
* ------------------------------------------------------------------------------

* start follows en, so one frame starts once the reset is released. The
* column stays awake here, and the frame bench covers standby.
.model rowlogic_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+      delay=100p
xlogic clk rst_n en en sel0_n sel1_n prst0_n prst1_n shs shr stby_line row0 vddl vdda 0 rowlogic
xcolumn pd0 pd1 sel0_n sel1_n prst0_n prst1_n shs shr ibias_col ibias_buf
+ col buf hold_sig hold_rst 0 vdd 0 column

* Both pixels take the same photocurrent, on through their own reads as in
* use, so the column falls through both samples of a lit row.
bphoto0 pd0 0 i = light(time)
bphoto1 pd1 0 i = light(time)
