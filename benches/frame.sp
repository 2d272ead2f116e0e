frame bench: standby, wake and every row's first read after standby
* ==============================================================================
* frame.sp   two-pixel column, two frames of four rows, standby between
* ==============================================================================

.include $ROOT/benches/rowlogic.spice
.include $ROOT/cells/pixel3t.spice
.include $ROOT/cells/rowdriver.spice
.include $ROOT/cells/resetdriver.spice
.include $ROOT/cells/colsource.spice
.include $ROOT/cells/sample.spice

.model rowlogic_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_rows4.vvp"]
+      delay=100p

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The first frame starts soon after the reset, reads its four rows and
* returns to standby. The second starts after 20 us of standby. Each pixel
* reads rows of one parity, so each frame reads it first after standby and
* then once more. One pixel is dark and the other lit in the first frame,
* and the lights swap halfway through standby, while both are held in reset.
.param ramp     = 2u
.param row      = 7u
.param t_reset  = {ramp + 0.45u}
.param t_start1 = {ramp + 1.05u}
.param t_start2 = {t_start1 + 5 * row + 20u}
.param t_swap   = {t_start2 - 10u}
.param t_stop   = {t_start2 + 5 * row + 0.8u}
.param light    = 300p
.csparam t_stop   = {t_stop}
.csparam t_start2 = {t_start2}
.csparam t_swap   = {t_swap}
.csparam light    = {light}
.csparam vdd_analog = {vdd}
.csparam vdd_logic = {vdd_logic}
.csparam row = {row}

* ------------------------------------------------------------------------------
* Supplies and bias references
* ------------------------------------------------------------------------------

* vdd feeds the buffer, the column source, the samples and the column's share
* of the bias references. The pixels, the row drivers and the shared bias
* generator's core draw from sources of their own.
vdd   vdd   0 pwl(0 0 {ramp} {vdd})
vpix  vpix  0 pwl(0 0 {ramp} {vdd})
vdda  vdda  0 pwl(0 0 {ramp} {vdd})
vddl  vddl  0 pwl(0 0 {ramp} {vdd_logic})
vgen  vgen  0 pwl(0 0 {ramp} {vdd})

* Each reference is the column's copy of a shared generator's mirror, cut in
* standby by a thick-oxide switch as the generator's own would be.
igbuf  gbuf 0 200n
xmgbuf gbuf gbuf vgen vgen sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xmcbuf cbuf gbuf vdd  vdd  sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xsbuf  cbuf stby ibias_buf vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
igcol  gcol 0 250n
xmgcol gcol gcol vgen vgen sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xmccol ccol gcol vdd  vdd  sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xscol  ccol stby ibias_col vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Clock, reset, enable and start
* ------------------------------------------------------------------------------

vclk   clk_src   0 pulse(0 {vdd_logic} {ramp} 1n 1n 49n 100n)
rclk   clk_src   clk 100
vrst   rst_src   0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd_logic})
rrst   rst_src   rst_n 1k
ven    en        0 pwl(0 0 {ramp} {vdd_logic})
vstart start_src 0 pwl(0 0 {t_start1} 0 {t_start1 + 1n} {vdd_logic} {t_start1 + 0.3u} {vdd_logic}
+                      {t_start1 + 0.3u + 1n} 0 {t_start2} 0 {t_start2 + 1n} {vdd_logic}
+                      {t_start2 + 0.3u} {vdd_logic} {t_start2 + 0.3u + 1n} 0)
rstart start_src start 1k

* ------------------------------------------------------------------------------
* Sequencer and column
* ------------------------------------------------------------------------------

* The pixels and photodiodes are those of the bench column, on a supply of
* their own. Each light is steady through a frame, and the pixels integrate
* through their own reads too.
xlogic  clk rst_n en start sel0_n sel1_n prst0_n prst1_n shs shr stby row0 vddl vdda 0 rowlogic

xdpd0   0 pd0 dpantenna w=4u l=4u
xdpd1   0 pd1 dpantenna w=4u l=4u
xpix0   pd0 col sel0_n prst0_n vpix 0 pixel3t
xpix1   pd1 col sel1_n prst1_n vpix 0 pixel3t
ipd0    pd0 0 pwl(0 0 {t_swap} 0 {t_swap + 10n} {light})
ipd1    pd1 0 pwl(0 {light} {t_swap} {light} {t_swap + 10n} 0)
cline   col 0 1p
xsource col ibias_col stby vdd 0 colsource
xbuffer col buf buf ibias_buf stby vdd 0 rrbuf
xsignal buf hold_sig shs vdd 0 sample
xreset  buf hold_rst shr vdd 0 sample

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(stby) v(shs) v(shr) v(row0) v(buf) v(ibias_buf) v(hold_sig) v(hold_rst) i(vdd) i(vpix)
echo "tstop = $&t_stop" > frame_plan.txt
echo "t_start2 = $&t_start2" >> frame_plan.txt
echo "t_swap = $&t_swap" >> frame_plan.txt
echo "light = $&light" >> frame_plan.txt
echo "row = $&row" >> frame_plan.txt
echo "vdd_analog = $&vdd_analog" >> frame_plan.txt
echo "vdd_logic = $&vdd_logic" >> frame_plan.txt
tran 20n $&t_stop
wrdata frame.txt v(stby) v(shs) v(shr) v(row0) v(buf) v(ibias_buf) v(hold_sig) v(hold_rst) i(vdd) i(vpix)
.endc
.end
