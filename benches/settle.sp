settle bench: 0.3 V pixel steps at the top and the bottom of the swing
* ==============================================================================
* settle.sp   pixel steps settling on the hold capacitor
* ==============================================================================

.include $ROOT/cells/pixel3t.spice
.include $ROOT/cells/rowdriver.spice
.include $ROOT/cells/resetdriver.spice
.include $ROOT/cells/colsource.spice
.include $ROOT/cells/sample.spice
.include $ROOT/cells/column.spice

.param ramp      = 5u
.param release   = 6u
.param light_on  = 6.5u
.param light_off = 10.5u
.param first     = 11u
.param rise      = {first + 7u}
.param fall      = {rise + 10u}
.param tstop     = {fall + 10u}
.param edge      = 1n

* Photocurrents, first guesses. They are kept small enough that no pixel
* reaches ground at ss_cold, where the reset level is lowest.
.param light_top_high    = 0
.param light_top_low     = 420p
.param light_bottom_high = 250p
.param light_bottom_low  = 550p

.csparam tstop             = {tstop}
.csparam rise              = {rise}
.csparam fall              = {fall}
.csparam light_top_low     = {light_top_low}
.csparam light_bottom_high = {light_bottom_high}
.csparam light_bottom_low  = {light_bottom_low}

* ------------------------------------------------------------------------------
* Supplies and bias references
* ------------------------------------------------------------------------------

vdd    vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd   vdd_source  vdd 1
vddl   vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl  vddl_source vddl 1
vdda   vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda  vdda_source vdda 1

icol_top     vdd ibias_col_top     250n
ibuf_top     vdd ibias_buf_top     200n
icol_bottom  vdd ibias_col_bottom  250n
ibuf_bottom  vdd ibias_buf_bottom  200n

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

* Pixel 0 is the low level (A) and pixel 1 the high level (B) in both columns.
* Both select lines change at the same instant, which is the step instant. The
* selects are active low. Pixel 1 is read through the integration, as a row
* always is in the column, because a column left unselected pulls every
* follower's channel down with it and bootstraps its photodiode on selection.
vprst  prst_in  0 pwl(0 0 {release} 0 {release + edge} {vdd_logic})
vsel0  sel0n_in 0 pwl(0 0 {ramp} {vdd_logic} {first} {vdd_logic} {first + edge} 0
+                     {rise} 0 {rise + edge} {vdd_logic}
+                     {fall} {vdd_logic} {fall + edge} 0)
vsel1  sel1n_in 0 pwl(0 0 {first} 0 {first + edge} {vdd_logic}
+                     {rise} {vdd_logic} {rise + edge} 0
+                     {fall} 0 {fall + edge} {vdd_logic})
vshs   shs_in   0 pwl(0 0 {release} 0 {release + edge} {vdd_logic})

* integration window
vlight window 0 pwl(0 0 {light_on} 0 {light_on + 10n} 1 {light_off} 1 {light_off + 10n} 0)

* ------------------------------------------------------------------------------
* Top of the swing
* ------------------------------------------------------------------------------

xdsel0_top   sel0n_in     sel0_top     vddl vdda 0 rowdriver
xdsel1_top   sel1n_in     sel1_top     vddl vdda 0 rowdriver
xdrst0_top   prst_in      prst0_top    vddl vdda 0 resetdriver
xdrst1_top   prst_in      prst1_top    vddl vdda 0 resetdriver
xdshs_top    shs_in       shs_top      vddl vdda 0 rowdriver
* The reset branch stays open, loading the buffer as in a signal sample.
xdshr_top    0            shr_top      vddl vdda 0 rowdriver

* estimated wire loads
cwsel0_top   sel0_top   0 50f
cwsel1_top   sel1_top   0 50f
cwrst0_top   prst0_top  0 50f
cwrst1_top   prst1_top  0 50f

xtop pd0_top pd1_top sel0_top sel1_top prst0_top prst1_top shs_top shr_top
+    ibias_col_top ibias_buf_top col_top buf_top hold_top hold_rst_top 0 vdd 0 column

bphoto0_top  pd0_top 0 i = {light_top_low} * v(window)
bphoto1_top  pd1_top 0 i = {light_top_high} * v(window)

* ------------------------------------------------------------------------------
* Bottom of the swing
* ------------------------------------------------------------------------------

xdsel0_bottom  sel0n_in     sel0_bottom  vddl vdda 0 rowdriver
xdsel1_bottom  sel1n_in     sel1_bottom  vddl vdda 0 rowdriver
xdrst0_bottom  prst_in      prst0_bottom vddl vdda 0 resetdriver
xdrst1_bottom  prst_in      prst1_bottom vddl vdda 0 resetdriver
xdshs_bottom   shs_in       shs_bottom   vddl vdda 0 rowdriver
xdshr_bottom   0            shr_bottom   vddl vdda 0 rowdriver

* estimated wire loads
cwsel0_bottom  sel0_bottom  0 50f
cwsel1_bottom  sel1_bottom  0 50f
cwrst0_bottom  prst0_bottom 0 50f
cwrst1_bottom  prst1_bottom 0 50f

xbottom pd0_bottom pd1_bottom sel0_bottom sel1_bottom prst0_bottom prst1_bottom
+       shs_bottom shr_bottom ibias_col_bottom ibias_buf_bottom
+       col_bottom buf_bottom hold_bottom hold_rst_bottom 0 vdd 0 column

bphoto0_bottom pd0_bottom 0 i = {light_bottom_low} * v(window)
bphoto1_bottom pd1_bottom 0 i = {light_bottom_high} * v(window)

.control
set num_threads=1
option num_threads=1
set wr_vecnames
set wr_singlescale
save v(col_top) v(hold_top) v(col_bottom) v(hold_bottom)

* ------------------------------------------------------------------------------
* Photocurrent calibration
* ------------------------------------------------------------------------------

* Each pixel's level is the mean of the column just before and 6 us after its
* step instants, read as the measurement reads them, so the mean of a
* column's rise and fall step is its high level minus its low level. The dark
* pixel of the top column gives the reset level. Targets: 0.325 V below it at
* the top, 0.495 V and 0.17 V at the bottom. A pass is kept once all four
* steps lie within 0.31 to 0.34 V.
let k_rise_before = floor((rise - 20e-9) / 20e-9 + 0.5)
let k_rise_after = floor((rise + 6e-6) / 20e-9 + 0.5)
let k_fall_before = floor((fall - 20e-9) / 20e-9 + 0.5)
let k_fall_after = floor((fall + 6e-6) / 20e-9 + 0.5)
set k_rise_before = "$&k_rise_before"
set k_rise_after = "$&k_rise_after"
set k_fall_before = "$&k_fall_before"
set k_fall_after = "$&k_fall_after"
set tstop = "$&tstop"

* Calibration state is kept in its own plot, because every pass makes new ones.
setplot new
set calibration = $curplot
let light = vector(3)
let light[0] = light_top_low
let light[1] = light_bottom_high
let light[2] = light_bottom_low
let light_last = vector(3)
let level_last = vector(3)
let level = vector(3)
let target = vector(3)
let target[1] = 0.495
let target[2] = 0.17
let pass = 1
echo "pass light_top_low light_bottom_high light_bottom_low top_reset top_low bottom_high bottom_low step_min step_max" > settle_calibration.txt

set passed = 0
repeat 4
  let value = light[0]
  set top_low = "$&value"
  let value = light[1]
  set bottom_high = "$&value"
  let value = light[2]
  set bottom_low = "$&value"
  alterparam light_top_low = $top_low
  alterparam light_bottom_high = $bottom_high
  alterparam light_bottom_low = $bottom_low
  reset
  tran 20n $tstop
  set wave = $curplot

  * Levels are read from a copy on the 20 ns grid, because meas would print
  * each one as a figure.
  linearize v(col_top) v(col_bottom)
  set grid = $curplot
  let top_a1 = v(col_top)[$k_rise_before]
  let top_b1 = v(col_top)[$k_rise_after]
  let top_b2 = v(col_top)[$k_fall_before]
  let top_a2 = v(col_top)[$k_fall_after]
  let bottom_a1 = v(col_bottom)[$k_rise_before]
  let bottom_b1 = v(col_bottom)[$k_rise_after]
  let bottom_b2 = v(col_bottom)[$k_fall_before]
  let bottom_a2 = v(col_bottom)[$k_fall_after]
  let steps = vector(4)
  let steps[0] = top_b1 - top_a1
  let steps[1] = top_b2 - top_a2
  let steps[2] = bottom_b1 - bottom_a1
  let steps[3] = bottom_b2 - bottom_a2
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let top_reset = (top_b1 + top_b2) / 2
  let top_low = (top_a1 + top_a2) / 2
  let bottom_high = (bottom_b1 + bottom_b2) / 2
  let bottom_low = (bottom_a1 + bottom_a2) / 2
  set step_min = "$&step_min"
  set step_max = "$&step_max"
  set top_reset = "$&top_reset"
  set top_low_level = "$&top_low"
  set bottom_high_level = "$&bottom_high"
  set bottom_low_level = "$&bottom_low"
  setplot $calibration
  destroy $grid
  echo "$&pass $top_low $bottom_high $bottom_low $top_reset $top_low_level $bottom_high_level $bottom_low_level $step_min $step_max" >> settle_calibration.txt

  if $step_min >= 0.31 and $step_max <= 0.34
    set passed = 1
    break
  end

  * The pixels are identical, so after the first pass the three lit pixels
  * and the dark one give four points of one curve of drop against
  * photocurrent, which is interpolated piecewise. The curve is not straight
  * because reset leakage cancels small photocurrents at ff_hot. The first
  * guesses are ordered so that the points are too. Later passes take the
  * secant of each pixel through its last two passes.
  let reset_level = $top_reset
  let target[0] = reset_level - 0.325
  let level[0] = $top_low_level
  let level[1] = $bottom_high_level
  let level[2] = $bottom_low_level
  let curve_light = vector(4)
  let curve_drop = vector(4)
  let curve_light[1] = light[1]
  let curve_drop[1] = reset_level - level[1]
  let curve_light[2] = light[0]
  let curve_drop[2] = reset_level - level[0]
  let curve_light[3] = light[2]
  let curve_drop[3] = reset_level - level[2]
  let index = 0
  while index < 3
    if pass = 1
      let want = reset_level - target[index]
      let segment = 1
      while segment < 3 and curve_drop[segment] < want
        let segment = segment + 1
      end
      let slope = (curve_light[segment] - curve_light[segment - 1]) / (curve_drop[segment] - curve_drop[segment - 1])
      let next = curve_light[segment - 1] + (want - curve_drop[segment - 1]) * slope
    else
      let next = light[index]
      let change = light[index] - light_last[index]
      if abs(change) > 1e-14
        let slope = (level[index] - level_last[index]) / change
        if slope < 0
          let next = light[index] + (target[index] - level[index]) / slope
        end
      end
    end
    let light_last[index] = light[index]
    let level_last[index] = level[index]
    let light[index] = next
    let index = index + 1
  end
  let pass = pass + 1
end

* ------------------------------------------------------------------------------
* Plan and waves
* ------------------------------------------------------------------------------

echo "tstop = $tstop" > settle_plan.txt
echo "final_after = 6e-06" >> settle_plan.txt
echo "check_at = 3e-06" >> settle_plan.txt
echo "rise_top = $&rise" >> settle_plan.txt
echo "fall_top = $&fall" >> settle_plan.txt
echo "rise_bottom = $&rise" >> settle_plan.txt
echo "fall_bottom = $&fall" >> settle_plan.txt

* Without a calibrated pass no waves are written, so the measurement fails.
setplot $wave
if $passed = 1
  wrdata settle.txt v(col_top) v(hold_top) v(col_bottom) v(hold_bottom)
else
  echo "settle: steps of $step_min to $step_max V after four passes"
end
.endc

.end
