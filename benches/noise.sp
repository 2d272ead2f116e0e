noise bench: column noise at the hold node
* ==============================================================================
* noise.sp   .noise estimate of the tracking column
* ==============================================================================

.include $ROOT/cells/column.spice

* ------------------------------------------------------------------------------
* Supplies, references and row lines
* ------------------------------------------------------------------------------

.param ramp = 5u
vdd  vdd_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rvdd vdd_source vdd 1
icol vdd ibias_col dc 250n pwl(0 0 {ramp} 250n)
ibuf vdd ibias_buf dc 200n pwl(0 0 {ramp} 200n)

* Pixel 0 is read and the signal branch tracks. The row lines swing on the
* analog supply, and are held by sources, which are silent in .noise.
vsel0 sel0_n 0 0
vsel1 sel1_n 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrst0 prst0_n 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrst1 prst1_n 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vshs shs 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vshr shr 0 0

* The photodiodes are held by sources at a mid-scale signal, which leaves out
* the reset kT/C noise as the specification asks.
vpd0 pd0 0 dc {vdd - 0.25} pwl(0 0 {ramp} {vdd - 0.25}) ac 1
vpd1 pd1 0 dc {vdd} pwl(0 0 {ramp} {vdd})

xcolumn pd0 pd1 sel0_n sel1_n prst0_n prst1_n shs shr ibias_col ibias_buf
+ col buf hold_sig hold_rst 0 vdd 0 column

.control
set wr_vecnames
set wr_singlescale

* supply ramp, then the operating point checked against it
tran 50n 20u
let hold_tran = v(hold_sig)[length(v(hold_sig)) - 1]
set hold_tran = "$&hold_tran"

* The open reset branch leaves its hold node with leakage alone, on which the
* operating point fails. A 100 Gohm shunt on every node gives it a path. With
* 1 Tohm the operating point at tt fell onto a state with the output near
* ground once the sample PMOS was 3 um wide. The shunt's noise at the
* tracking hold is shunted by the switch's few kohm.
option rshunt=1e11
op
let hold_op = v(hold_sig)
echo "interval = 3.6e-6" > noise_plan.txt
echo "hold_tran = $hold_tran" >> noise_plan.txt
echo "hold_op = $&hold_op" >> noise_plan.txt

* gain from the column to the hold node
ac dec 20 1 10meg
wrdata gain.txt v(hold_sig) v(col)

* output noise at the hold node
noise v(hold_sig) vpd0 dec 20 1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
