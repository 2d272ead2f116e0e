cds bench: CDS gain over 100 judged rows
* ==============================================================================
* cds.sp   whole column under steady light, 40 to 340 mV
* ==============================================================================

.include $ROOT/benches/rowlogic.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/column_bench.spice

* The photocurrent is held through each row and steps up at each row's
* start, so the column differences sweep past both ends of the rated 50 to
* 300 mV with the light on through both samples.
.param row = 7u
.param first = {ramp + 9.5u}
.param rows = 100
.param tstop = {first + (rows + 2) * row + 0.5u}
.param light_low = 100p
.param light_high = 880p
.csparam tstop = {tstop}
.csparam rows = {rows}
.csparam vdd_logic = {vdd_logic}
.csparam vdd_analog = {vdd}
.func light(t) = light_low + (light_high - light_low) * min(max(floor((t - first) / row), 0), rows + 1) / (rows + 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(col) v(hold_sig) v(hold_rst) v(shs) v(shr) v(row0)
echo "tstop = $&tstop" > cds_plan.txt
echo "rows = $&rows" >> cds_plan.txt
echo "vdd_logic = $&vdd_logic" >> cds_plan.txt
echo "vdd_analog = $&vdd_analog" >> cds_plan.txt
tran 50n $&tstop
wrdata cds.txt v(col) v(hold_sig) v(hold_rst) v(shs) v(shr) v(row0)
.endc
.end
