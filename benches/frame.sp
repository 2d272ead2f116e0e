frame bench: standby, wake and the first row after standby
* ==============================================================================
* frame.sp   two frames of four rows with standby between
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
* returns to standby. The second starts after 20 us of standby and is
* stopped once its first row is held.
.param ramp     = 2u
.param row      = 7u
.param t_reset  = {ramp + 0.45u}
.param t_start1 = {ramp + 1.05u}
.param t_start2 = {t_start1 + 5 * row + 20u}
.param t_stop   = {t_start2 + 2 * row + 0.8u}
.param light    = 300p
.csparam t_stop   = {t_stop}
.csparam t_start2 = {t_start2}
.csparam vdd_analog = {vdd}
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

* One pixel is read in every row, so each row's pixel was released one row
* before its read, as the lead-in releases the first row's. Its light is
* steady, so equal windows give equal CDS.
xlogic  clk rst_n en start sel_n prst_n shs shr stby vddl vdda 0 rowsingle

xdpd    0 pd dpantenna w=4u l=4u
xpix    pd col sel_n prst_n vpix 0 pixel3t
ipd     pd 0 {light}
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
save v(stby) v(shs) v(shr) v(buf) v(ibias_buf) v(hold_sig) v(hold_rst) i(vdd) i(vpix)
echo "tstop = $&t_stop" > frame_plan.txt
echo "t_start2 = $&t_start2" >> frame_plan.txt
echo "row = $&row" >> frame_plan.txt
echo "vdd_analog = $&vdd_analog" >> frame_plan.txt
tran 20n $&t_stop
wrdata frame.txt v(stby) v(shs) v(shr) v(buf) v(ibias_buf) v(hold_sig) v(hold_rst) i(vdd) i(vpix)
.endc
.end
