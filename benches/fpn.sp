fpn bench: CDS output of one dark and one lit pixel
* ==============================================================================
* fpn.sp   short column read for fixed-pattern noise
* ==============================================================================

.include $ROOT/cells/rowdriver.spice
.include $ROOT/cells/resetdriver.spice
.include $ROOT/cells/column.spice

.param ramp    = 5u
.param release = 6u
.param swap    = 6.5u
.param lit_on  = 6.5u
.param lit_off = 9.5u
.param first   = 10u
.param row     = 7u
.param second  = {first + row}
.param tstop   = {second + 7u}
.param edge    = 1n
.param gap     = -5n
.param light   = 670p
.csparam tstop  = {tstop}
.csparam first  = {first}
.csparam second = {second}

* ------------------------------------------------------------------------------
* Supplies and bias references
* ------------------------------------------------------------------------------

vdd    vdd_source  0 pwl(0 0 {ramp} {vdd})
rvdd   vdd_source  vdd 1
vddl   vddl_source 0 pwl(0 0 {ramp} {vdd_logic})
rvddl  vddl_source vddl 1
vdda   vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda  vdda_source vdda 1
icol   vdd ibias_col 250n
ibuf   vdd ibias_buf 200n

* ------------------------------------------------------------------------------
* Row timing
* ------------------------------------------------------------------------------

* Two rows with the sequencer's ticks: shs falls at 3.0 us, the read
* pixel's reset runs from 3.1 to 4.0 us, and shr rises at 4.1 us and falls
* at 5.0 us. Pixel 0 is read first, after 3 us of light, then pixel 1, which
* stays dark. As in the column, each pixel leaves its first reset while
* selected, and one pixel is always read: a select line falls 5 ns before
* the other one rises.
vsel0  sel0_in 0 pwl(0 0 {swap} 0 {swap + edge} {vdd_logic}
+                    {first + gap} {vdd_logic} {first + gap + edge} 0
+                    {second} 0 {second + edge} {vdd_logic})
vsel1  sel1_in 0 pwl(0 0 {ramp} {vdd_logic} {swap + gap} {vdd_logic} {swap + gap + edge} 0
+                    {first} 0 {first + edge} {vdd_logic}
+                    {second + gap} {vdd_logic} {second + gap + edge} 0)
vrst0  rst0_in 0 pwl(0 0 {release} 0 {release + edge} {vdd_logic}
+                    {first + 3.1u} {vdd_logic} {first + 3.1u + edge} 0
+                    {first + 4.0u} 0 {first + 4.0u + edge} {vdd_logic})
vrst1  rst1_in 0 pwl(0 0 {swap + 0.5u} 0 {swap + 0.5u + edge} {vdd_logic}
+                    {second + 3.1u} {vdd_logic} {second + 3.1u + edge} 0
+                    {second + 4.0u} 0 {second + 4.0u + edge} {vdd_logic})
vshs   shs_in  0 pwl(0 0 {first} 0 {first + edge} {vdd_logic}
+                    {first + 3u} {vdd_logic} {first + 3u + edge} 0
+                    {second} 0 {second + edge} {vdd_logic}
+                    {second + 3u} {vdd_logic} {second + 3u + edge} 0)
vshr   shr_in  0 pwl(0 0 {first + 4.1u} 0 {first + 4.1u + edge} {vdd_logic}
+                    {first + 5.0u} {vdd_logic} {first + 5.0u + edge} 0
+                    {second + 4.1u} 0 {second + 4.1u + edge} {vdd_logic}
+                    {second + 5.0u} {vdd_logic} {second + 5.0u + edge} 0)

* Kit buffers on the logic supply give the shifters real edges, as the
* decoder's gates do in the column. Ideal edges straight into the shifters
* stalled the simulator at a photodiode in 1 to 3 samples of 30.
xbsel0  sel0_d  sel0_in vddl 0 sg13g2_buf_1
xbsel1  sel1_d  sel1_in vddl 0 sg13g2_buf_1
xbrst0  rst0_d  rst0_in vddl 0 sg13g2_buf_1
xbrst1  rst1_d  rst1_in vddl 0 sg13g2_buf_1
xbshs   shs_d   shs_in  vddl 0 sg13g2_buf_1
xbshr   shr_d   shr_in  vddl 0 sg13g2_buf_1

xdsel0  sel0_d  sel0_n  vddl vdda 0 rowdriver
xdsel1  sel1_d  sel1_n  vddl vdda 0 rowdriver
xdrst0  rst0_d  prst0_n vddl vdda 0 resetdriver
xdrst1  rst1_d  prst1_n vddl vdda 0 resetdriver
xdshs   shs_d   shs     vddl vdda 0 rowdriver
xdshr   shr_d   shr     vddl vdda 0 rowdriver

* estimated wire loads
cwsel0  sel0_n  0 50f
cwsel1  sel1_n  0 50f
cwrst0  prst0_n 0 50f
cwrst1  prst1_n 0 50f
cwshs   shs     0 20f
cwshr   shr     0 20f

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

xcolumn pd0 pd1 sel0_n sel1_n prst0_n prst1_n shs shr ibias_col ibias_buf
+       col buf hold_sig hold_rst 0 vdd 0 column

* The light stops 0.5 us before the read, with 50 ns edges, so that no
* source edge meets the select edge at the photodiode.
vlit   window 0 pwl(0 0 {lit_on} 0 {lit_on + 50n} 1 {lit_off} 1 {lit_off + 50n} 0)
bphoto pd0 0 i = {light} * v(window)

.control
set num_threads=1
option num_threads=1
save v(hold_sig) v(hold_rst) v(col)
tran 20n $&tstop

* held values 0.2 us after shr falls
let t_mid = first + 5.2u
let t_dark = second + 5.2u
meas tran sig_mid find v(hold_sig) at=$&t_mid
meas tran rst_mid find v(hold_rst) at=$&t_mid
meas tran sig_dark find v(hold_sig) at=$&t_dark
meas tran rst_dark find v(hold_rst) at=$&t_dark
let cds_mid_mv = 1e3 * (rst_mid - sig_mid)
let cds_dark_mv = 1e3 * (rst_dark - sig_dark)
echo "cds_mid_mv = $&cds_mid_mv"
echo "cds_dark_mv = $&cds_dark_mv"
.endc

.end
