column bench: whole column from photocurrent to CDS output
* ==============================================================================
* column.sp   five judged rows from dark to bright
* ==============================================================================

.include $ROOT/benches/rowlogic.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/column_bench.spice

* Rows start 7.45 us after the reset release, after the frame's lead-in.
* Each pixel's first read is discarded, then the photocurrent, held through
* each row, steps up at the starts of the second to fifth judged rows, so
* they run from dark to about 310 mV.
.param row = 7u
.param first = {ramp + 9.5u}
.param rows = 5
.param tstop = {first + (rows + 2) * row + 0.5u}
.csparam tstop = {tstop}
.csparam rows = {rows}
.csparam vdd_logic = {vdd_logic}
.csparam vdd_analog = {vdd}
.func light(t) = 250p * (t > first + 3 * row) + 250p * (t > first + 4 * row) + 250p * (t > first + 5 * row) + 150p * (t > first + 6 * row)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(col) v(hold_sig) v(hold_rst) v(shs) v(shr) v(row0)
echo "tstop = $&tstop" > column_plan.txt
echo "rows = $&rows" >> column_plan.txt
echo "vdd_logic = $&vdd_logic" >> column_plan.txt
echo "vdd_analog = $&vdd_analog" >> column_plan.txt
tran 50n $&tstop
wrdata column.txt v(col) v(hold_sig) v(hold_rst) v(shs) v(shr) v(row0)
.endc
.end
