* ==============================================================================
* rowlogic.spice   co-simulated sequencer, decoder and row drivers
* ==============================================================================

.subckt rowcore clk rst_n en start sel_a pixrst_a row0_a hold_a shs_a shs shr stby vddl vdda vss

* ------------------------------------------------------------------------------
* Input buffers and bridges
* ------------------------------------------------------------------------------

* The clock goes straight into the bridge. A kit buffer there switched twice
* a period and took 80% of a 100-row run. A digital oscillator instead made
* the analog side reject steps behind the co-simulation, which Icarus can't
* follow back (time reversal).
xbrst   rstn_buf rst_n  vddl vss sg13g2_buf_1
xben    en_buf   en     vddl vss sg13g2_buf_1
xbstart start_buf start  vddl vss sg13g2_buf_1

* Both thresholds sit at mid-supply. A band between them would hand the
* sequencer an unknown level on every edge, and Icarus takes 0 to x and
* x to 1 as two clock edges, which halves the row.
aadc    [clk rstn_buf en_buf start_buf] [dclk drst_n den dstart] rowlogic_adc
.model  rowlogic_adc adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+       rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

* delay stands for the registers' clock-to-output time
* The deck that includes this file gives the model rowlogic_seq, so that
* each bench picks the sequencer's build, and with it the frame's rows.
aseq    [dclk drst_n den dstart]
+       [dsel dpix_rst_n dshs dshr dstby drow7 drow6 drow5 drow4 drow3 drow2 drow1 drow0 dhold]
+       rowlogic_seq

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

adac    [dsel dpix_rst_n dshs dshr dstby drow0 dhold] [sel_a pixrst_a shs_a shr_a stby_a row0_a hold_a]
+       rowlogic_dac
.model  rowlogic_dac dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+       input_load=1f t_rise=0.2n t_fall=0.2n

* ------------------------------------------------------------------------------
* Sample and standby lines
* ------------------------------------------------------------------------------

* Both sample lines pass a delay cell, so that their edges match.
xyshs   shs_d    shs_a    vddl vss sg13g2_dlygate4sd3_1
xyshr   shr_d    shr_a    vddl vss sg13g2_dlygate4sd3_1
xdshs   shs_d    shs      vddl vdda vss rowdriver
xdshr   shr_d    shr      vddl vdda vss rowdriver
xdstby  stby_a   stby     vddl vdda vss rowdriver

* estimated wire loads
cwshs   shs      vss      20f
cwshr   shr      vss      20f
cwstby  stby     vss      50f

.ends rowcore

* ------------------------------------------------------------------------------
* Two-pixel column
* ------------------------------------------------------------------------------

.subckt rowlogic clk rst_n en start sel0_n sel1_n prst0_n prst1_n shs shr stby row0 vddl vdda vss

xcore   clk rst_n en start sel_a pixrst_a row0_a hold_a shs_a shs shr stby vddl vdda vss rowcore

* ------------------------------------------------------------------------------
* Two-pixel decoder
* ------------------------------------------------------------------------------

* The addressed pixel follows pix_rst_n and the other one is held in reset
* while hold is high. Every pixel is held in reset while sel is low.
xirow   row0_n   row0_a            vddl vss sg13g2_inv_1
xihold  hold_n   hold_a            vddl vss sg13g2_inv_1
xasel0  sel0_d   sel_a    row0_n   vddl vss sg13g2_and2_1
xasel1  sel1_d   sel_a    row0_a   vddl vss sg13g2_and2_1
xmrst0  free0    pixrst_a hold_n   row0_a vddl vss sg13g2_mux2_1
xmrst1  free1    hold_n   pixrst_a row0_a vddl vss sg13g2_mux2_1
xarst0  prst0_d  sel_a    free0    vddl vss sg13g2_and2_1
xarst1  prst1_d  sel_a    free1    vddl vss sg13g2_and2_1

* ------------------------------------------------------------------------------
* Line drivers
* ------------------------------------------------------------------------------

* Every line that reaches a pixel or a sample switch is driven from the analog
* supply through a level shifter, so a logic supply below VDD never leaves a
* reset switch half on. The select lines are active low for the pixels' PMOS
* select.
xisel0  sel0n_d  sel0_d            vddl vss sg13g2_inv_1
xisel1  sel1n_d  sel1_d            vddl vss sg13g2_inv_1
xdsel0  sel0n_d  sel0_n   vddl vdda vss rowdriver
xdsel1  sel1n_d  sel1_n   vddl vdda vss rowdriver
xdrst0  prst0_d  prst0_n  vddl vdda vss resetdriver
xdrst1  prst1_d  prst1_n  vddl vdda vss resetdriver

* row0 gives the benches the read row's pixel. It is latched while shs is
* high, so the shutter's address does not show on it, and cleared in reset,
* so that it powers up in a known state.
xishs   shs_n    shs_a             vddl vss sg13g2_inv_1
xlrow   row0     row0_a   shs_n    rst_n    vddl vss sg13g2_dllrq_1

* estimated wire loads
cwsel0  sel0_n   vss      50f
cwsel1  sel1_n   vss      50f
cwrst0  prst0_n  vss      50f
cwrst1  prst1_n  vss      50f

.ends rowlogic

* ------------------------------------------------------------------------------
* One-pixel column
* ------------------------------------------------------------------------------

* One pixel read in every row, for benches that compare a row with the one
* after it on the same pixel. Its lines pass the same gates as the decoder's,
* so that their edges keep the two-pixel column's timing.
.subckt rowsingle clk rst_n en start sel_n prst_n shs shr stby vddl vdda vss

xcore   clk rst_n en start sel_a pixrst_a row0_a shs shr stby vddl vdda vss rowcore

xasel   sel_d    sel_a    vddl     vddl vss sg13g2_and2_1
xorst   prst_d   pixrst_a vss      vddl vss sg13g2_or2_1
xisel   seln_d   sel_d             vddl vss sg13g2_inv_1
xdsel   seln_d   sel_n    vddl vdda vss rowdriver
xdrst   prst_d   prst_n   vddl vdda vss resetdriver

* estimated wire loads
cwsel   sel_n    vss      50f
cwrst   prst_n   vss      50f

.ends rowsingle
