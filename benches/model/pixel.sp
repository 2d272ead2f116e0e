model block run: pixel transfer, photodiode integration and column settling
* ==============================================================================
* pixel.sp   pixel and column line for the model's parameters
* ==============================================================================

* The model bench puts the run's header, netlist and the kit's standard cells
* below the title line.

.param ramp    = 5u
.param t_sel   = 5.5u
.param t_rel   = 6u
.param top     = {vdd + 0.1}
.param bottom  = {vdd - 0.85}
.param level   = {vdd - 0.2}
.param t_down  = 6u
.param t_up    = 28u
.param sweep   = 20u
.param t_fall  = 50u
.param t_rise  = 55u
.param t_small = 58u
.param t_back  = 60u
.param t_first = 12.5u
.param period  = 14u
.param lit     = 7u
.param cycles  = 7
.param i_step  = 220p
.param t_sig   = 3u
.param t_pulse = 3.1u
.param t_rst   = 6.6u
.param tstop   = {t_first + cycles * period}
.csparam tstop = {tstop}
.csparam t_down = {t_down}
.csparam t_up = {t_up}
.csparam sweep = {sweep}
.csparam t_fall = {t_fall}
.csparam t_rise = {t_rise}
.csparam t_small = {t_small}
.csparam t_back = {t_back}
.csparam t_first = {t_first}
.csparam period = {period}
.csparam lit = {lit}
.csparam cycles = {cycles}
.csparam i_step = {i_step}
.csparam t_sig = {t_sig}
.csparam t_rst = {t_rst}

* ------------------------------------------------------------------------------
* Supplies, references and row lines
* ------------------------------------------------------------------------------

vdd   vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd  vdd_source  vdd 1
vddl  vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl vddl_source vddl 1
vdda  vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 1

* Row lines pass through the column's own row and reset drivers and wire
* loads, so the pixels see the column's gate levels and edges. The reset level
* and the dark leakage that the fit takes from pixel b depend on both. Select
* lines are active low.
vsel_a   sela_in  0 pwl(0 0 {ramp} {vdd_logic} {t_sel} {vdd_logic} {t_sel + 1n} 0)
vrst_a   rsta_in  0 pwl(0 0 {ramp} {vdd_logic})
vsmp_a   smpa_in  0 pwl(0 0 {t_sel} 0 {t_sel + 1n} {vdd_logic})
xdsela   sela_in  sela_n  vddl vdda 0 rowdriver
xdrsta   rsta_in  rsta_n  vddl vdda 0 resetdriver
xdsmpa   smpa_in  smpa    vddl vdda 0 rowdriver
vlow     low      0 0

* Pixel b runs the column's cycle of two rows: read for 7 us, with its reset
* from 3.1 to 3.6 us into the read, then integrating for 7 us while the other
* row is read. The first read starts at t_first - period / 2.
vsel_b   selb_in  0 pulse({vdd_logic} 0 {t_first - lit} 1n 1n {lit - 1n} {period})
vrst_b   rstb_in  0 pulse({vdd_logic} 0 {t_first - lit + t_pulse} 1n 1n 0.5u {period})
vsel_c   selc_in  0 pulse(0 {vdd_logic} {t_first - lit} 1n 1n {lit - 1n} {period})
xdselb   selb_in  selb_n  vddl vdda 0 rowdriver
xdrstb   rstb_in  rstb_n  vddl vdda 0 resetdriver
xdselc   selc_in  selc_n  vddl vdda 0 rowdriver
cwselb   selb_n   0 50f
cwrstb   rstb_n   0 50f
cwselc   selc_n   0 50f

* ------------------------------------------------------------------------------
* Pixel a: photodiode node driven, column line, buffer and one sample
* ------------------------------------------------------------------------------

* Down and up sweeps from above the reset level to below the column's floor
* give the static transfer from their average, which cancels the column's
* and the buffer's lag. Then a 0.36 V fall and rise, and a 10 mV fall and
* rise, in the middle of the range give the column's slew and time constant.
vpda  pda 0 pwl(0 {top} {t_down} {top} {t_down + sweep} {bottom}
+               {t_up} {bottom} {t_up + sweep} {top}
+               {t_fall - 1u} {level} {t_fall} {level} {t_fall + 5n} {level - 0.36}
+               {t_rise} {level - 0.36} {t_rise + 5n} {level}
+               {t_small} {level} {t_small + 5n} {level - 0.01} {t_back} {level - 0.01} {t_back + 5n} {level})
iba   vdd biasa 250n
ibb   vdd bufa_bias 200n
xpxa  pda cola sela_n rsta_n vdd 0 pixel3t
xpxo  pdo cola vdd    vdd    vdd 0 pixel3t
vpdo  pdo 0 {vdd - 0.1}
cla   cola 0 1p
xsrca cola biasa 0 vdd 0 colsource
xbufa cola bufa bufa bufa_bias 0 vdd 0 rrbuf
cwa   bufa 0 20f
xsmpa bufa holda smpa vdd 0 sample
xsmpo bufa holdo low  vdd 0 sample

* ------------------------------------------------------------------------------
* Pixel b: photodiode, lit in steps of i_step while the other row is read
* ------------------------------------------------------------------------------

* Cycle k, from t_first + k period, integrates k i_step for 7 us, so cycle 0
* is dark.
ibb2  vdd biasb 250n
xdpb  0 pdb dpantenna w=4u l=4u
xpxb  pdb colb selb_n rstb_n vdd 0 pixel3t
clb   colb 0 1p
xsrcb colb biasb 0 vdd 0 colsource
blight pdb 0 i = (time > {t_first}) * {i_step} * floor((time - {t_first}) / {period})
+                * v(selb_in) / {vdd_logic}

* Pixel c holds column b near its reset level while pixel b integrates, as
* the other row does in the column. An unselected follower's source stays on
* the column with the drain select, so the column's level sets its channel
* and with it part of the photodiode's capacitance.
xpxc  pdc colb selc_n vdd vdd 0 pixel3t
vpdc  pdc 0 {vdd + 0.06}

.control
set num_threads=1
option num_threads=1
set wr_vecnames
set wr_singlescale
save v(pda) v(cola) v(bufa) v(pdb) v(selb_in)
echo "tstop = $&tstop" > pixel_plan.txt
echo "t_down = $&t_down" >> pixel_plan.txt
echo "t_up = $&t_up" >> pixel_plan.txt
echo "sweep = $&sweep" >> pixel_plan.txt
echo "t_fall = $&t_fall" >> pixel_plan.txt
echo "t_rise = $&t_rise" >> pixel_plan.txt
echo "t_small = $&t_small" >> pixel_plan.txt
echo "t_back = $&t_back" >> pixel_plan.txt
echo "t_first = $&t_first" >> pixel_plan.txt
echo "period = $&period" >> pixel_plan.txt
echo "lit = $&lit" >> pixel_plan.txt
echo "cycles = $&cycles" >> pixel_plan.txt
echo "i_step = $&i_step" >> pixel_plan.txt
echo "t_sig = $&t_sig" >> pixel_plan.txt
echo "t_rst = $&t_rst" >> pixel_plan.txt
tran 5n $&tstop 0 20n
wrdata pixel.txt v(pda) v(cola) v(bufa) v(pdb)
.endc
.end
