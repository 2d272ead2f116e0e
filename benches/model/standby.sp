model block run: column supply awake and in standby, and its wake
* ==============================================================================
* standby.sp   column currents, standby and wake for the model's parameters
* ==============================================================================

* The model bench puts the run's header, netlist and the kit's standard cells
* below the title line.

.param ramp    = 5u
.param row     = 7u
.param rows    = 3
.param t_rows  = 9u
.param t_stby  = {t_rows + rows * row}
.param asleep  = 60u
.param t_wake  = {t_stby + asleep}
.param settle  = 12u
.param tstop   = {t_wake + settle}
.param light   = 450p
.param s0      = {t_rows}
.param s1      = {t_rows + row}
.param s2      = {t_rows + 2 * row}
.csparam tstop = {tstop}
.csparam row = {row}
.csparam rows = {rows}
.csparam t_rows = {t_rows}
.csparam t_stby = {t_stby}
.csparam t_wake = {t_wake}
.csparam vdd_analog = {vdd}

* ------------------------------------------------------------------------------
* Supplies and bias references
* ------------------------------------------------------------------------------

* vdd feeds the buffer, the column source, the samples and the column's share
* of the bias references. The pixel, the line drivers and the shared bias
* generator's core draw from sources of their own.
vdd   vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd  vdd_source  vdd 1
vpix  vpix_source 0 pwl(0 0 {ramp} {vdd})
rvpix vpix_source vpix 1
vddl  vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl vddl_source vddl 1
vdda  vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 1
vgen  vgen_source 0 pwl(0 0 {ramp} {vdd})
rvgen vgen_source vgen 1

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
* Row lines and standby
* ------------------------------------------------------------------------------

* Three rows read the one pixel with the sequencer's ticks: shs from 0 to
* 3.0 us, the reset from 3.1 to 3.5 us and shr from 3.6 to 6.6 us. The pixel
* is first released 3.5 us before the first row, as the lead-in releases it.
* Standby then deselects the pixel and holds it in reset with both samples
* open, as the sequencer does between frames. At the wake the pixel is
* selected again and stays in reset, so the column and the buffer settle to
* one level. Every line passes the column's own drivers and wire loads.
vshs  shs_in  0 pwl(0 0 {s0} 0 {s0 + 1n} {vdd_logic} {s0 + 3u} {vdd_logic} {s0 + 3u + 1n} 0
+                   {s1} 0 {s1 + 1n} {vdd_logic} {s1 + 3u} {vdd_logic} {s1 + 3u + 1n} 0
+                   {s2} 0 {s2 + 1n} {vdd_logic} {s2 + 3u} {vdd_logic} {s2 + 3u + 1n} 0)
vshr  shr_in  0 pwl(0 0 {s0 + 3.6u} 0 {s0 + 3.6u + 1n} {vdd_logic} {s0 + 6.6u} {vdd_logic} {s0 + 6.6u + 1n} 0
+                   {s1 + 3.6u} 0 {s1 + 3.6u + 1n} {vdd_logic} {s1 + 6.6u} {vdd_logic} {s1 + 6.6u + 1n} 0
+                   {s2 + 3.6u} 0 {s2 + 3.6u + 1n} {vdd_logic} {s2 + 6.6u} {vdd_logic} {s2 + 6.6u + 1n} 0)
vrst  rst_in  0 pwl(0 0 {s0 - 3.5u} 0 {s0 - 3.5u + 1n} {vdd_logic}
+                   {s0 + 3.1u} {vdd_logic} {s0 + 3.1u + 1n} 0 {s0 + 3.5u} 0 {s0 + 3.5u + 1n} {vdd_logic}
+                   {s1 + 3.1u} {vdd_logic} {s1 + 3.1u + 1n} 0 {s1 + 3.5u} 0 {s1 + 3.5u + 1n} {vdd_logic}
+                   {s2 + 3.1u} {vdd_logic} {s2 + 3.1u + 1n} 0 {s2 + 3.5u} 0 {s2 + 3.5u + 1n} {vdd_logic}
+                   {t_stby} {vdd_logic} {t_stby + 1n} 0)
vsel  sel_in  0 pwl(0 0 {t_stby} 0 {t_stby + 1n} {vdd_logic} {t_wake} {vdd_logic} {t_wake + 1n} 0)
vstb  stby_in 0 pwl(0 0 {t_stby} 0 {t_stby + 1n} {vdd_logic} {t_wake} {vdd_logic} {t_wake + 1n} 0)
xdshs shs_in  shs    vddl vdda 0 rowdriver
xdshr shr_in  shr    vddl vdda 0 rowdriver
xdrst rst_in  prst_n vddl vdda 0 resetdriver
xdsel sel_in  sel_n  vddl vdda 0 rowdriver
xdstb stby_in stby   vddl vdda 0 rowdriver
cwshs shs     0 20f
cwshr shr     0 20f
cwrst prst_n  0 50f
cwsel sel_n   0 50f
cwstb stby    0 50f

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

* The pixel sees the power bench's mid-scale light while the rows are read
* and is dark from standby on, so the light adds nothing to its reset current.
xdpd    0 pd dpantenna w=4u l=4u
ipd     pd 0 pwl(0 0 {t_rows} 0 {t_rows + 1n} {light} {t_stby} {light} {t_stby + 1n} 0)
xpix    pd col sel_n prst_n vpix 0 pixel3t
cline   col 0 1p
xsource col ibias_col stby vdd 0 colsource
xbuffer col buf buf ibias_buf stby vdd 0 rrbuf
cwire   buf 0 20f
xsignal buf hold_sig shs vdd 0 sample
xreset  buf hold_rst shr vdd 0 sample

.control
set num_threads=1
option num_threads=1
set wr_vecnames
set wr_singlescale
save v(stby) v(shs) v(col) v(buf) i(vdd) i(vpix)
echo "tstop = $&tstop" > standby_plan.txt
echo "row = $&row" >> standby_plan.txt
echo "rows = $&rows" >> standby_plan.txt
echo "t_rows = $&t_rows" >> standby_plan.txt
echo "t_stby = $&t_stby" >> standby_plan.txt
echo "t_wake = $&t_wake" >> standby_plan.txt
echo "vdd_analog = $&vdd_analog" >> standby_plan.txt
tran 5n $&tstop 0 20n
wrdata standby.txt v(stby) v(shs) v(col) v(buf) i(vdd) i(vpix)
.endc
.end
