model block run: follower steps, sample switch and column rows
* ==============================================================================
* buffer.sp   follower and sample switches for the model's parameters
* ==============================================================================

* The model bench puts the run's header, netlist and the kit's standard cells
* below the title line.

.param ramp    = 5u
.param mid     = {vdd / 2}
.param small   = 0.01
.param large   = 0.3
.param t_up    = 8u
.param t_down  = 10u
.param t_high  = 12u
.param t_fall  = 15u
.param t_rise  = 18u
.param t_level = 21u
.param dwell   = 3u
.param t_open  = 2.5u
.param first   = {vdd - 0.15}
.param spacing = {-(vdd - 0.3) / 4}
.param t_rows  = {t_level + 5 * dwell}
.param period  = 7u
.param t_track = 3u
.param t_ramp  = {t_rows + 2u}
.param t_floor = {t_rows + 5u}
.param pd_top  = {vdd + 0.035}
.param pd_high = {vdd + 0.25}
.param tstop   = {t_rows + 6 * period}
.csparam tstop = {tstop}
.csparam small = {small}
.csparam large = {large}
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_fall = {t_fall}
.csparam t_rise = {t_rise}
.csparam t_level = {t_level}
.csparam dwell = {dwell}
.csparam t_open = {t_open}
.csparam t_rows = {t_rows}
.csparam period = {period}
.csparam t_track = {t_track}
.csparam t_ramp = {t_ramp}
.csparam t_floor = {t_floor}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd   vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd  vdd_source  vdd 1
vddl  vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl vddl_source vddl 1
vdda  vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 1
ibuf  vdd ibias 200n

* ------------------------------------------------------------------------------
* Input: small and large steps, five levels and a ramp down the rated range
* ------------------------------------------------------------------------------

* 5 ns edges through 1 kohm are far faster than the follower, so the
* output shows the follower's own settling and slew. The levels step down
* from VDD - 0.15 V to 0.15 V in quarter steps, and each is held long enough
* to settle well within 0.1 mV before the switch opens at every corner. The
* ramp then falls over the same range at about 0.3 V/us, below both slews,
* and the hold's lag behind the output gives the switch's conductance.
vin   source 0 pwl(0 0 {ramp} {mid} {t_up} {mid} {t_up + 5n} {mid + small}
+                 {t_down} {mid + small} {t_down + 5n} {mid}
+                 {t_high} {mid} {t_high + 5n} {mid + large / 2}
+                 {t_fall} {mid + large / 2} {t_fall + 5n} {mid - large / 2}
+                 {t_rise} {mid - large / 2} {t_rise + 5n} {mid + large / 2}
+                 {t_level} {mid + large / 2} {t_level + 5n} {first}
+                 {t_level + dwell} {first} {t_level + dwell + 5n} {first + spacing}
+                 {t_level + 2 * dwell} {first + spacing} {t_level + 2 * dwell + 5n} {first + 2 * spacing}
+                 {t_level + 3 * dwell} {first + 2 * spacing} {t_level + 3 * dwell + 5n} {first + 3 * spacing}
+                 {t_level + 4 * dwell} {first + 3 * spacing} {t_level + 4 * dwell + 5n} {first + 4 * spacing}
+                 {t_rows} {first + 4 * spacing} {t_rows + 5n} {first} {t_ramp} {first} {t_floor} {first + 4 * spacing})
rin   source in 1k

* ------------------------------------------------------------------------------
* Follower and its load, as in the column
* ------------------------------------------------------------------------------

* The signal switch tracks until the levels start, opens once in each level
* and tracks again through the ramp. The reset switch holds throughout, as
* the other branch does. Its control comes through the column's row driver,
* because the injected charge follows the control's swing and edge.
xbuf  in out out ibias 0 vdd 0 rrbuf
cwire out 0 20f
xsig  out hold_sig ctl_sig vdd 0 sample
xrst  out hold_rst ctl_rst vdd 0 sample
vctl  ctl_in 0 pwl(0 0 {ramp} {vdd_logic}
+                 {t_level + t_open} {vdd_logic} {t_level + t_open + 1n} 0
+                 {t_level + dwell + 0.2u} 0 {t_level + dwell + 0.2u + 1n} {vdd_logic}
+                 {t_level + dwell + t_open} {vdd_logic} {t_level + dwell + t_open + 1n} 0
+                 {t_level + 2 * dwell + 0.2u} 0 {t_level + 2 * dwell + 0.2u + 1n} {vdd_logic}
+                 {t_level + 2 * dwell + t_open} {vdd_logic} {t_level + 2 * dwell + t_open + 1n} 0
+                 {t_level + 3 * dwell + 0.2u} 0 {t_level + 3 * dwell + 0.2u + 1n} {vdd_logic}
+                 {t_level + 3 * dwell + t_open} {vdd_logic} {t_level + 3 * dwell + t_open + 1n} 0
+                 {t_level + 4 * dwell + 0.2u} 0 {t_level + 4 * dwell + 0.2u + 1n} {vdd_logic}
+                 {t_level + 4 * dwell + t_open} {vdd_logic} {t_level + 4 * dwell + t_open + 1n} 0
+                 {t_rows} 0 {t_rows + 1n} {vdd_logic})
xdctl ctl_in ctl_sig vddl vdda 0 rowdriver
cwctl ctl_sig 0 20f
vrst  ctl_rst 0 0

* ------------------------------------------------------------------------------
* Column rows on a second follower
* ------------------------------------------------------------------------------

* A pixel with its photodiode node driven reads onto a column line, which a
* second follower with its own sample switches buffers, as in the column. Its
* hold first tracks a column above the reset level. Then, every period, the
* switch closes as the photodiode steps from its reset level to a signal,
* while the hold still carries the previous row's level, and it opens again
* after t_track. The signals take the column 0, 75, 225, 375 and 450 mV below
* its reset level, which stays above the 0.15 V floor at every corner. The
* period and t_track are the column's row and its signal sample, so each row
* starts after the follower has stood at the reset level as long as in the
* column. Its input pairs' hand-over recovers over microseconds, and a row
* that starts 1 us after the last one has fallen 2 to 5 mV further 0.6 us in.
vpdr  pd_row 0 pwl(0 {pd_top} {t_rows} {pd_top} {t_rows + 5n} {pd_high}
+                 {t_rows + t_track + 50n} {pd_high} {t_rows + t_track + 55n} {pd_top}
+                 {t_rows + 2 * period} {pd_top} {t_rows + 2 * period + 5n} {pd_top - 0.087}
+                 {t_rows + 2 * period + t_track + 50n} {pd_top - 0.087} {t_rows + 2 * period + t_track + 55n} {pd_top}
+                 {t_rows + 3 * period} {pd_top} {t_rows + 3 * period + 5n} {pd_top - 0.262}
+                 {t_rows + 3 * period + t_track + 50n} {pd_top - 0.262} {t_rows + 3 * period + t_track + 55n} {pd_top}
+                 {t_rows + 4 * period} {pd_top} {t_rows + 4 * period + 5n} {pd_top - 0.436}
+                 {t_rows + 4 * period + t_track + 50n} {pd_top - 0.436} {t_rows + 4 * period + t_track + 55n} {pd_top}
+                 {t_rows + 5 * period} {pd_top} {t_rows + 5 * period + 5n} {pd_top - 0.523})
icol  vdd col_bias 250n
xpxr  pd_row row_col 0 vdd vdd 0 pixel3t
crow  row_col 0 1p
xsrcr row_col col_bias 0 vdd 0 colsource
ibufr vdd row_bias 200n
xbufr row_col row_out row_out row_bias 0 vdd 0 rrbuf
cwirr row_out 0 20f
xsigr row_out row_hold ctl_row vdd 0 sample
xrstr row_out row_reset ctl_rst vdd 0 sample
vctlr row_in 0 pwl(0 0 {t_rows} 0 {t_rows + 1n} {vdd_logic} {t_rows + t_track} {vdd_logic} {t_rows + t_track + 1n} 0
+                 {t_rows + period} 0 {t_rows + period + 1n} {vdd_logic} {t_rows + period + t_track} {vdd_logic} {t_rows + period + t_track + 1n} 0
+                 {t_rows + 2 * period} 0 {t_rows + 2 * period + 1n} {vdd_logic} {t_rows + 2 * period + t_track} {vdd_logic} {t_rows + 2 * period + t_track + 1n} 0
+                 {t_rows + 3 * period} 0 {t_rows + 3 * period + 1n} {vdd_logic} {t_rows + 3 * period + t_track} {vdd_logic} {t_rows + 3 * period + t_track + 1n} 0
+                 {t_rows + 4 * period} 0 {t_rows + 4 * period + 1n} {vdd_logic} {t_rows + 4 * period + t_track} {vdd_logic} {t_rows + 4 * period + t_track + 1n} 0
+                 {t_rows + 5 * period} 0 {t_rows + 5 * period + 1n} {vdd_logic} {t_rows + 5 * period + t_track} {vdd_logic} {t_rows + 5 * period + t_track + 1n} 0)
xdctr row_in ctl_row vddl vdda 0 rowdriver
cwctr ctl_row 0 20f

.control
set num_threads=1
option num_threads=1
set wr_vecnames
set wr_singlescale
save v(in) v(out) v(hold_sig) v(ctl_sig) v(row_col) v(row_out) v(row_hold) v(ctl_row)
echo "tstop = $&tstop" > buffer_plan.txt
echo "small = $&small" >> buffer_plan.txt
echo "large = $&large" >> buffer_plan.txt
echo "t_up = $&t_up" >> buffer_plan.txt
echo "t_down = $&t_down" >> buffer_plan.txt
echo "t_fall = $&t_fall" >> buffer_plan.txt
echo "t_rise = $&t_rise" >> buffer_plan.txt
echo "t_level = $&t_level" >> buffer_plan.txt
echo "dwell = $&dwell" >> buffer_plan.txt
echo "t_open = $&t_open" >> buffer_plan.txt
echo "t_rows = $&t_rows" >> buffer_plan.txt
echo "period = $&period" >> buffer_plan.txt
echo "t_track = $&t_track" >> buffer_plan.txt
echo "t_ramp = $&t_ramp" >> buffer_plan.txt
echo "t_floor = $&t_floor" >> buffer_plan.txt
tran 2n $&tstop 0 10n
wrdata buffer.txt v(in) v(out) v(hold_sig) v(ctl_sig) v(row_col) v(row_out) v(row_hold) v(ctl_row)
.endc
.end
