power bench: analog supply over whole rows
* ==============================================================================
* power.sp   whole column reading, mid-scale light
* ==============================================================================

.include $ROOT/benches/rowlogic.spice
.include $ROOT/cells/pixel3t.spice
.include $ROOT/cells/rowdriver.spice
.include $ROOT/cells/resetdriver.spice
.include $ROOT/cells/colsource.spice
.include $ROOT/cells/sample.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/column_bench.spice

.param row = 7u
.param first = {ramp + 9.3u}
.param rows = 4
.param tstop = {first + (rows + 2) * row + 0.5u}
.csparam tstop = {tstop}
.csparam rows = {rows}
.csparam vdd_logic = {vdd_logic}
.func light(t) = 450p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) i(vdd) v(shs) v(sel0_n) v(sel1_n)
echo "tstop = $&tstop" > power_plan.txt
echo "rows = $&rows" >> power_plan.txt
echo "vdd_logic = $&vdd_logic" >> power_plan.txt
tran 50n $&tstop
wrdata power.txt v(vdd) i(vdd) v(shs) v(sel0_n) v(sel1_n)
.endc
.end
