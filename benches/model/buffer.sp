model block run: follower steps and sample switch injection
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
.param tstop   = {t_level + 5 * dwell}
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

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd   vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd  vdd_source  vdd 1
vddl  vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl vddl_source vddl 1
ibuf  vdd ibias 200n

* ------------------------------------------------------------------------------
* Input: small and large steps, then five levels down the rated range
* ------------------------------------------------------------------------------

* 5 ns edges through 1 kohm are far faster than the follower, so the
* output shows the follower's own settling and slew. The levels step down
* from VDD - 0.15 V to 0.15 V in quarter steps, and each is held long enough
* to settle well within 0.1 mV before the switch opens at every corner.
vin   source 0 pwl(0 0 {ramp} {mid} {t_up} {mid} {t_up + 5n} {mid + small}
+                 {t_down} {mid + small} {t_down + 5n} {mid}
+                 {t_high} {mid} {t_high + 5n} {mid + large / 2}
+                 {t_fall} {mid + large / 2} {t_fall + 5n} {mid - large / 2}
+                 {t_rise} {mid - large / 2} {t_rise + 5n} {mid + large / 2}
+                 {t_level} {mid + large / 2} {t_level + 5n} {first}
+                 {t_level + dwell} {first} {t_level + dwell + 5n} {first + spacing}
+                 {t_level + 2 * dwell} {first + spacing} {t_level + 2 * dwell + 5n} {first + 2 * spacing}
+                 {t_level + 3 * dwell} {first + 2 * spacing} {t_level + 3 * dwell + 5n} {first + 3 * spacing}
+                 {t_level + 4 * dwell} {first + 3 * spacing} {t_level + 4 * dwell + 5n} {first + 4 * spacing})
rin   source in 1k

* ------------------------------------------------------------------------------
* Follower and its load, as in the column
* ------------------------------------------------------------------------------

* The signal switch tracks until the levels start, then opens once in each
* level. The reset switch holds throughout, as the other branch does.
xbuf  in out out ibias vdd 0 rrbuf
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
+                 {t_level + 4 * dwell + t_open} {vdd_logic} {t_level + 4 * dwell + t_open + 1n} 0)
xbctl ctl_sig ctl_in vddl 0 sg13g2_buf_4
vrst  ctl_rst 0 0

.control
set num_threads=1
option num_threads=1
set wr_vecnames
set wr_singlescale
save v(in) v(out) v(hold_sig)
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
tran 2n $&tstop 0 10n
wrdata buffer.txt v(in) v(out) v(hold_sig)
.endc
.end
