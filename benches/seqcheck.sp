seqcheck: sequencer timing through the row logic
* ==============================================================================
* seqcheck.sp   sequencer and row logic timing
* ==============================================================================

.include $ROOT/benches/rowlogic.spice

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------

.param t_release = 2.975u
.param t_disable = 48.55u
.param t_stop    = 50.1u
.csparam t_release = {t_release}
.csparam t_disable = {t_disable}
.csparam t_stop    = {t_stop}

vvddl   vddl    0       pwl(0 0 1u {vdd_logic})
vvdda   vdda    0       pwl(0 0 1u {vdd})

* clock starts after the ramp, edges at 1.2 us + n x 100 ns
vclk    clk_src 0       pulse(0 {vdd_logic} 1.2u 1n 1n 49n 100n)
rclk    clk_src clk     100

* reset released in the low clock phase, clear of any edge
vrst    rst_src 0       pwl(0 0 {t_release} 0 {t_release+1n} {vdd_logic})
rrst    rst_src rst_n   1k

* en follows the supply and starts a frame, then drops during the reset pulse
* of the sixth row
ven     en_src  0       pwl(0 0 1u {vdd_logic} {t_disable} {vdd_logic} {t_disable+1n} 0)
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Row logic and its loads
* ------------------------------------------------------------------------------

.model  rowlogic_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+       delay=100p
xrow    clk rst_n en en sel0_n sel1_n prst0_n prst1_n shs shr stby row0 vddl vdda 0 rowlogic

* pixel select gates, reset switch gates, sample switches with their inverters
cload_sel0  sel0_n  0   10f
cload_sel1  sel1_n  0   10f
cload_rst0  prst0_n 0   2f
cload_rst1  prst1_n 0   2f
cload_shs   shs     0   10f
cload_shr   shr     0   10f
cload_row0  row0    0   5f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vddl) v(vdda) v(sel0_n) v(sel1_n) v(prst0_n) v(prst1_n) v(shs) v(shr) v(stby) v(row0)
tran 20n $&t_stop

* Thresholds from the settled supplies. Every line but row0 swings on the
* analog supply.
meas tran vlogic find v(vddl) at=2u >> measures.log
meas tran vanalog find v(vdda) at=2u >> measures.log
let logic_mid = 0.5*vlogic
let mid = 0.5*vanalog
let low = 0.1*vanalog
let high = 0.9*vanalog

* power-on reset, from the end of the ramp to the release
meas tran hold_rst0 max v(prst0_n) from=1.05u to=2.95u >> measures.log
meas tran hold_rst1 max v(prst1_n) from=1.05u to=2.95u >> measures.log
meas tran hold_sel0_n min v(sel0_n) from=1.05u to=2.95u >> measures.log
meas tran hold_sel1_n min v(sel1_n) from=1.05u to=2.95u >> measures.log
let hold_sel0 = vanalog - hold_sel0_n
let hold_sel1 = vanalog - hold_sel1_n
meas tran hold_shs max v(shs) from=1.05u to=2.95u >> measures.log
meas tran hold_shr max v(shr) from=1.05u to=2.95u >> measures.log
let reset_hold_max_v = hold_rst0
if hold_rst1 gt reset_hold_max_v
  let reset_hold_max_v = hold_rst1
end
let reset_idle_max_v = hold_sel0
if hold_sel1 gt reset_idle_max_v
  let reset_idle_max_v = hold_sel1
end
if hold_shs gt reset_idle_max_v
  let reset_idle_max_v = hold_shs
end
if hold_shr gt reset_idle_max_v
  let reset_idle_max_v = hold_shr
end

* rows 1 to 5, each from its shs rise
let rows = 5
let shs_width = 1
let shr_width = 1
let reset_width = 1
let shs_to_reset = 1
let reset_to_shr = 1
let release_margin = 1
let period_min = 1
let period_max = 0
let alternating = 0
let wrong_reset = 0
let shutters = 0
let held = 0
let row = 1
while row le rows
  let next_row = row + 1
  meas tran t_shs_rise when v(shs)=$&mid rise=$&row >> measures.log
  meas tran t_next when v(shs)=$&mid rise=$&next_row >> measures.log
  let t_start = t_shs_rise + 10n
  let t_end = t_next - 10n
  meas tran t_shs_fall when v(shs)=$&mid fall=1 td=$&t_shs_rise >> measures.log
  meas tran t_shr_rise when v(shr)=$&mid rise=1 td=$&t_shs_fall >> measures.log
  meas tran t_shr_fall when v(shr)=$&mid fall=1 td=$&t_shr_rise >> measures.log
  let t_probe = t_start + 1u
  meas tran row0_level find v(row0) at=$&t_probe >> measures.log

  * The read pixel follows row0, the read row latched while shs is high. The
  * other pixel is held in reset from the row's second tick, addressed alone
  * for its shutter while still reset, released before it is deselected and
  * left alone after it. The read pixel is reset from the end of shs and
  * again once it is addressed after the shutter. Between the two it is free
  * for about two ticks, which is expected, so only its final release is
  * judged against shr and for wrong resets.
  if row0_level gt logic_mid
    let pixel = 1
  else
    let pixel = 0
  end
  * an edge that never comes leaves these, which fail the row
  let read_sel_off = 0
  let shutter_sel_on = 1
  let shutter_rst_off = 1
  let shutter_sel_off = 0
  let shutter_sel_max = 1
  let shutter_read_min = 0
  if pixel eq 1
    meas tran t_rst_fall when v(prst1_n)=$&mid fall=1 td=$&t_shs_rise >> measures.log
    meas tran t_gap_rise when v(prst1_n)=$&mid rise=1 td=$&t_rst_fall >> measures.log
    meas tran t_gap_fall when v(prst1_n)=$&mid fall=1 td=$&t_gap_rise >> measures.log
    meas tran t_rst_rise when v(prst1_n)=$&mid rise=1 td=$&t_gap_fall >> measures.log
    meas tran t_rst_off when v(prst1_n)=$&high rise=1 td=$&t_gap_fall >> measures.log
    meas tran read_sel_off when v(sel1_n)=$&low rise=1 td=$&t_rst_rise >> measures.log
    let t_shutter = t_rst_fall + 50n
    meas tran read_early_max max v(sel1_n) from=$&t_start to=$&t_shutter >> measures.log
    let t_held = t_start + 200n
    let t_unheld = t_gap_rise - 50n
    let t_reset = t_gap_fall + 50n
    let t_unreset = t_rst_rise - 50n
    meas tran held_max max v(prst0_n) from=$&t_held to=$&t_unheld >> measures.log
    meas tran read_held_max max v(prst1_n) from=$&t_shutter to=$&t_unheld >> measures.log
    meas tran read_reset_max max v(prst1_n) from=$&t_reset to=$&t_unreset >> measures.log
    meas tran before_sel_min min v(sel0_n) from=$&t_start to=$&t_shutter >> measures.log
    meas tran shutter_sel_on when v(sel0_n)=$&mid fall=1 td=$&t_shutter >> measures.log
    meas tran shutter_rst_off when v(prst0_n)=$&high rise=1 td=$&t_shutter >> measures.log
    meas tran shutter_sel_off when v(sel0_n)=$&low rise=1 td=$&shutter_sel_on >> measures.log
    let t_selected = shutter_sel_on + 50n
    let t_after = shutter_sel_off + 100n
    meas tran shutter_sel_max max v(sel0_n) from=$&t_selected to=$&shutter_rst_off >> measures.log
    meas tran shutter_read_min min v(sel1_n) from=$&t_selected to=$&shutter_rst_off >> measures.log
    meas tran read_late_max max v(sel1_n) from=$&t_after to=$&t_end >> measures.log
    let t_released = t_rst_off + 10n
    let t_free = shutter_rst_off + 10n
    meas tran read_rst_min min v(prst1_n) from=$&t_released to=$&t_end >> measures.log
    meas tran after_sel_min min v(sel0_n) from=$&t_after to=$&t_end >> measures.log
    meas tran after_rst_min min v(prst0_n) from=$&t_free to=$&t_end >> measures.log
  else
    meas tran t_rst_fall when v(prst0_n)=$&mid fall=1 td=$&t_shs_rise >> measures.log
    meas tran t_gap_rise when v(prst0_n)=$&mid rise=1 td=$&t_rst_fall >> measures.log
    meas tran t_gap_fall when v(prst0_n)=$&mid fall=1 td=$&t_gap_rise >> measures.log
    meas tran t_rst_rise when v(prst0_n)=$&mid rise=1 td=$&t_gap_fall >> measures.log
    meas tran t_rst_off when v(prst0_n)=$&high rise=1 td=$&t_gap_fall >> measures.log
    meas tran read_sel_off when v(sel0_n)=$&low rise=1 td=$&t_rst_rise >> measures.log
    let t_shutter = t_rst_fall + 50n
    meas tran read_early_max max v(sel0_n) from=$&t_start to=$&t_shutter >> measures.log
    let t_held = t_start + 200n
    let t_unheld = t_gap_rise - 50n
    let t_reset = t_gap_fall + 50n
    let t_unreset = t_rst_rise - 50n
    meas tran held_max max v(prst1_n) from=$&t_held to=$&t_unheld >> measures.log
    meas tran read_held_max max v(prst0_n) from=$&t_shutter to=$&t_unheld >> measures.log
    meas tran read_reset_max max v(prst0_n) from=$&t_reset to=$&t_unreset >> measures.log
    meas tran before_sel_min min v(sel1_n) from=$&t_start to=$&t_shutter >> measures.log
    meas tran shutter_sel_on when v(sel1_n)=$&mid fall=1 td=$&t_shutter >> measures.log
    meas tran shutter_rst_off when v(prst1_n)=$&high rise=1 td=$&t_shutter >> measures.log
    meas tran shutter_sel_off when v(sel1_n)=$&low rise=1 td=$&shutter_sel_on >> measures.log
    let t_selected = shutter_sel_on + 50n
    let t_after = shutter_sel_off + 100n
    meas tran shutter_sel_max max v(sel1_n) from=$&t_selected to=$&shutter_rst_off >> measures.log
    meas tran shutter_read_min min v(sel0_n) from=$&t_selected to=$&shutter_rst_off >> measures.log
    meas tran read_late_max max v(sel0_n) from=$&t_after to=$&t_end >> measures.log
    let t_released = t_rst_off + 10n
    let t_free = shutter_rst_off + 10n
    meas tran read_rst_min min v(prst0_n) from=$&t_released to=$&t_end >> measures.log
    meas tran after_sel_min min v(sel1_n) from=$&t_after to=$&t_end >> measures.log
    meas tran after_rst_min min v(prst1_n) from=$&t_free to=$&t_end >> measures.log
  end
  meas tran t_shr_on when v(shr)=$&low rise=1 td=$&t_shs_fall >> measures.log
  let read_max = read_early_max
  if read_late_max gt read_max
    let read_max = read_late_max
  end
  let other_min = before_sel_min
  if after_sel_min lt other_min
    let other_min = after_sel_min
  end
  let other_rst_min = after_rst_min
  if read_rst_min lt other_rst_min
    let other_rst_min = read_rst_min
  end
  * the read pixel counts as held through both of its resets
  if read_held_max gt held_max
    let held_max = read_held_max
  end
  if read_reset_max gt held_max
    let held_max = read_reset_max
  end

  * first row after reset reads row 0, then rows alternate
  let expected = (row + 1) % 2
  if pixel eq expected
    if read_max lt low
      if other_min gt high
        let alternating = alternating + 1
      end
    end
  end
  if other_rst_min lt high
    let wrong_reset = wrong_reset + 1
  end
  if held_max lt low
    let held = held + 1
  end

  * the shutter's pixel is addressed alone through the end of its reset, and
  * every pixel is released before it is deselected
  if shutter_sel_max lt low
    if shutter_read_min gt high
      if shutter_sel_off gt shutter_rst_off
        let shutters = shutters + 1
      end
    end
  end
  if shutter_sel_off - shutter_rst_off lt release_margin
    let release_margin = shutter_sel_off - shutter_rst_off
  end
  if read_sel_off - t_rst_off lt release_margin
    let release_margin = read_sel_off - t_rst_off
  end

  if t_shs_fall - t_shs_rise lt shs_width
    let shs_width = t_shs_fall - t_shs_rise
  end
  if t_shr_fall - t_shr_rise lt shr_width
    let shr_width = t_shr_fall - t_shr_rise
  end
  if t_gap_rise - t_rst_fall lt reset_width
    let reset_width = t_gap_rise - t_rst_fall
  end
  if t_rst_rise - t_gap_fall lt reset_width
    let reset_width = t_rst_rise - t_gap_fall
  end
  if t_rst_fall - t_shs_fall lt shs_to_reset
    let shs_to_reset = t_rst_fall - t_shs_fall
  end
  if t_shr_rise - t_rst_rise lt reset_to_shr
    let reset_to_shr = t_shr_rise - t_rst_rise
  end
  if t_shr_on - t_rst_off lt release_margin
    let release_margin = t_shr_on - t_rst_off
  end
  if t_next - t_shs_rise lt period_min
    let period_min = t_next - t_shs_rise
  end
  if t_next - t_shs_rise gt period_max
    let period_max = t_next - t_shs_rise
  end
  let row = row + 1
end

* Overlap is judged with wide margins: a reset line counts as on until it
* passes 90% of the supply, a sample line from the moment it passes 10%. It
* is judged from the end of the supply ramp, as the power-on figures are,
* because the shifters' outputs sit at half of a supply of a few hundred mV
* early in the ramp (0.15 V with the logic at 1.08 V under VDD at 1.32 V).
* A pixel counts while its select line is below mid-supply, because the
* pixel that is not addressed is held in reset through the signal sample and
* takes no part in it.
let reset_on = (((v(prst0_n) lt high) * (v(sel0_n) lt mid)) + ((v(prst1_n) lt high) * (v(sel1_n) lt mid))) gt 0
let sample_on = ((v(shs) gt low) + (v(shr) gt low)) gt 0
let both_samples = (v(shs) gt low) * (v(shr) gt low)
let supplied = time ge 1.05e-6
let overlap = (((reset_on * sample_on) + both_samples) gt 0) * supplied
let points = length(overlap)
let overlap_starts = overlap[1,points-1] gt overlap[0,points-2]
let overlap_violations = mean(overlap_starts)*length(overlap_starts)

* disabled: standby, every line inactive and both pixels held in reset
* en passes two synchroniser clocks before the lines settle.
let t_idle = t_disable + 400n
meas tran idle_sel0 min v(sel0_n) from=$&t_idle to=$&t_stop >> measures.log
meas tran idle_sel1 min v(sel1_n) from=$&t_idle to=$&t_stop >> measures.log
meas tran idle_shs max v(shs) from=$&t_idle to=$&t_stop >> measures.log
meas tran idle_shr max v(shr) from=$&t_idle to=$&t_stop >> measures.log
meas tran idle_rst0 max v(prst0_n) from=$&t_idle to=$&t_stop >> measures.log
meas tran idle_rst1 max v(prst1_n) from=$&t_idle to=$&t_stop >> measures.log
let idle_ok = (idle_sel0 gt high) * (idle_sel1 gt high) * (idle_shs lt low) * (idle_shr lt low)
meas tran idle_stby min v(stby) from=$&t_idle to=$&t_stop >> measures.log
let idle_ok = idle_ok * (idle_rst0 lt low) * (idle_rst1 lt low) * (idle_stby gt high)

let row_period_us = period_min*1e6
let row_period_spread_ns = (period_max - period_min)*1e9
let shs_width_us = shs_width*1e6
let shr_width_us = shr_width*1e6
let reset_width_us = reset_width*1e6
let shs_to_reset_ns = shs_to_reset*1e9
let reset_to_shr_ns = reset_to_shr*1e9
let release_margin_ns = release_margin*1e9

echo "rows_judged = $&rows"
echo "row_period_us = $&row_period_us"
echo "row_period_spread_ns = $&row_period_spread_ns"
echo "shs_width_us = $&shs_width_us"
echo "shr_width_us = $&shr_width_us"
echo "reset_width_us = $&reset_width_us"
echo "shs_to_reset_ns = $&shs_to_reset_ns"
echo "reset_to_shr_ns = $&reset_to_shr_ns"
echo "release_margin_ns = $&release_margin_ns"
echo "sel_alternating_rows = $&alternating"
echo "held_rows = $&held"
echo "shutter_rows = $&shutters"
echo "wrong_pixel_resets = $&wrong_reset"
echo "overlap_violations = $&overlap_violations"
echo "reset_hold_max_v = $&reset_hold_max_v"
echo "reset_idle_max_v = $&reset_idle_max_v"
echo "disabled_idle_ok = $&idle_ok"
.endc

.end
