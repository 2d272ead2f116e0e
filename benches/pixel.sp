pixel bench: reset level and signal swing on the column line
* ==============================================================================
* pixel.sp   pixel, column source and line at reset and signal
* ==============================================================================

.include $ROOT/cells/rowdriver.spice
.include $ROOT/cells/resetdriver.spice

.param t_ramp   = 2u
.param t_sel    = 2.5u
.param t_reset  = 4u
.param t_photo  = 7.5u
.param t_dark   = 27u
.param t_reset2 = 28u
.param i_photo  = 300p
.param i_ref    = 250n
.csparam i_ref = {i_ref}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd     vdd       0 pwl(0 0 {t_ramp} {vdd})
vlogic  vdd_logic 0 pwl(0 0 {t_ramp} {vdd_logic})
iref    vdd       ibias {i_ref}

* The row drivers draw from a source of their own, so the supply current
* holds only the reference and the column line.
vdda    vdda      0 pwl(0 0 {t_ramp} {vdd})

* ------------------------------------------------------------------------------
* Row lines through the row drivers
* ------------------------------------------------------------------------------

* The select is active low. The second reset lasts 0.5 us, as in a row.
vsel_in  sel_in 0 pwl(0 0 {t_ramp} {vdd_logic} {t_sel} {vdd_logic} {t_sel+1n} 0)
vrst_in  rst_in 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd_logic}
+                     {t_reset2} {vdd_logic} {t_reset2+1n} 0
+                     {t_reset2+0.5u} 0 {t_reset2+0.5u+1n} {vdd_logic})
xdrvsel  sel_in sel_n vdd_logic vdda 0 rowdriver
xdrvrst  rst_in rst_n vdd_logic vdda 0 resetdriver
cwsel    sel_n  0 50f
cwrst    rst_n  0 50f

* ------------------------------------------------------------------------------
* Photodiode
* ------------------------------------------------------------------------------

* The kit's dpantenna stands in for the junction, anode on vss.
* dantenna is avoided because its soft-breakdown term leaks 20 to 80 pA/um2 at
* 1.1 V and steps by up to 170 pA at 0.1 V, which stalls the supply ramp at ff_hot.
xdpd  0  pd dpantenna w=4u l=4u
ipd   pd 0  pwl(0 0 {t_photo} 0 {t_photo+1n} {i_photo} {t_dark} {i_photo} {t_dark+1n} 0)

* ------------------------------------------------------------------------------
* Pixel and column line
* ------------------------------------------------------------------------------

xpix   pd col sel_n rst_n vdd 0 pixel3t
xsrc   col ibias 0 vdd 0 colsource
cline  col 0 1p
cbuf   col 0 50f

.control
set num_threads=1
option num_threads=1
save v(vdd) v(pd) v(col) i(vdd) @n.xsrc.xmout1.nsg13_lv_nmos[vdss] @n.xsrc.xmout1.nsg13_lv_nmos[ids]
tran 2n 32u 0 10n

* ------------------------------------------------------------------------------
* Reset level, 3 us after reset as in a row
* ------------------------------------------------------------------------------

meas tran supply_v find v(vdd) at=4.5u
meas tran pd_release find v(pd) at=4.5u
meas tran pd_reset find v(pd) at=7u
meas tran reset_level_v find v(col) at=7u
meas tran i_supply avg i(vdd) from=6u to=7u
let pd_kick_mv = 1e3 * (pd_release - supply_v)
let pd_drift_mv_per_us = (pd_reset - pd_release) / 2.5e-3

* ------------------------------------------------------------------------------
* Signal, 300 mV below the reset level of pd and of the column
* ------------------------------------------------------------------------------

* The column trails pd by about 1 mV because pd falls near 25 mV/us.
let pd_signal = pd_reset - 0.3
let col_signal = reset_level_v - 0.3
let t_signal = 0
let t_column = 0
meas tran t_signal when v(pd)=pd_signal td=7u fall=1
meas tran t_column when v(col)=col_signal td=7u fall=1
if t_signal = 0 or t_column = 0
  echo "no 300 mV drop before the photocurrent stops"
  quit 1
end
meas tran signal_end_v find v(col) at=t_signal
meas tran vdsat find @n.xsrc.xmout1.nsg13_lv_nmos[vdss] at=t_signal
meas tran i_unit find @n.xsrc.xmout1.nsg13_lv_nmos[ids] at=t_signal
meas tran pd_column find v(pd) at=t_column
meas tran vdsat_column find @n.xsrc.xmout1.nsg13_lv_nmos[vdss] at=t_column
let follower_gain = 0.3 / (pd_reset - pd_column)
let source_margin_v = signal_end_v - vdsat
let source_margin_column_v = col_signal - vdsat_column

* ------------------------------------------------------------------------------
* Follower slope at the reset level and in mid-swing
* ------------------------------------------------------------------------------

* Each slope is the column's fall over a 20 mV fall of pd. pd falls at a
* steady rate, so the column's lag behind it drops out of both differences.
let pd_top_a = pd_reset - 0.005
let pd_top_b = pd_reset - 0.025
let pd_mid_a = pd_reset - 0.14
let pd_mid_b = pd_reset - 0.16
meas tran t_top_a when v(pd)=pd_top_a td=7u fall=1
meas tran t_top_b when v(pd)=pd_top_b td=7u fall=1
meas tran t_mid_a when v(pd)=pd_mid_a td=7u fall=1
meas tran t_mid_b when v(pd)=pd_mid_b td=7u fall=1
meas tran col_top_a find v(col) at=t_top_a
meas tran col_top_b find v(col) at=t_top_b
meas tran col_mid_a find v(col) at=t_mid_a
meas tran col_mid_b find v(col) at=t_mid_b
let slope_reset = (col_top_a - col_top_b) / 0.02
let slope_mid = (col_mid_a - col_mid_b) / 0.02
let reset_slope_ratio = slope_reset / slope_mid

* ------------------------------------------------------------------------------
* Second reset from the signal level
* ------------------------------------------------------------------------------

meas tran pd_low find v(pd) at=28u
meas tran reset2_level_v find v(col) at=31.5u
let reset_repeat_mv = 1e3 * (reset2_level_v - reset_level_v)
let reset2_from_v = pd_low

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let supply_ua = -1e6 * i_supply
* The supply feeds the reference and the column line, through the pixel.
let column_ua = supply_ua - 1e6 * i_ref
* While the column falls, its capacitance carries part of the supply current,
* so the signal's figure takes the sink from one of its four unit devices.
let column_signal_ua = 4e6 * i_unit
let reset_headroom_v = supply_v - reset_level_v
echo "reset_level_v = $&reset_level_v"
echo "reset_headroom_v = $&reset_headroom_v"
echo "signal_end_v = $&signal_end_v"
echo "source_margin_v = $&source_margin_v"
echo "source_margin_column_v = $&source_margin_column_v"
echo "follower_gain = $&follower_gain"
echo "slope_reset = $&slope_reset"
echo "slope_mid = $&slope_mid"
echo "reset_slope_ratio = $&reset_slope_ratio"
echo "reset_repeat_mv = $&reset_repeat_mv"
echo "reset2_from_v = $&reset2_from_v"
echo "pd_kick_mv = $&pd_kick_mv"
echo "pd_drift_mv_per_us = $&pd_drift_mv_per_us"
echo "supply_ua = $&supply_ua"
echo "column_ua = $&column_ua"
echo "column_signal_ua = $&column_signal_ua"
.endc

.end
