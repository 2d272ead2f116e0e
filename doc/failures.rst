.. ==============================================================================
.. failures.rst   design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each note below is a failure met while the first transistor cut of the column
was built, with its cause and the fix now in the design or bench. Every
figure in these notes comes from a development run on the schematic netlists,
either `signoff sim signoff/readout.toml BENCH --corner CORNER` of the bench
that the note names (loop, pixel, settle, seqcheck, noise, column, cds) or a
one-off ngspice sweep of a single device at that corner, and none of those
runs is kept.

1. Buffer
---------

1.1 Mirror currents 40 to 140% high
   A single wide NMOS finger carries about 40% more current per width than a
   narrow one in the sg13_lv models. Current ratios are now set by equal
   fingers (ng) and never by one wider device.

1.2 Tail sum 1.36 uA instead of 1.0 uA
   Drain-induced barrier lowering in the long weak-inversion NMOS (about
   0.5/V between 0.4 and 0.9 V of VDS) raised every mirrored current. The
   bench reference was set to 0.2 uA.

1.3 Shifted tail still on at high common mode
   The sensing switch's reference, at 0.9 V of VDS, sat above the replica's
   full current, so the shifted tail kept 0.1 to 0.3 uA and the unity-gain
   frequency sagged 18% at tt. The reference finger was narrowed to 1.2 um.

1.4 Unity-gain frequency 25% low above 1.0 V at ff_hot
   The saturated level shifter drove the shifted pair's gates to VDD, and the
   pair in triode shorted the two fold nodes. Two small PMOS clamps with their
   gate on the fold bias now limit the shifted gates. They are not in the
   plan and are entered in the design review's open items.

1.5 Fold PMOS and NMOS cascode out of saturation
   The fold-bias diode and the cascode stack were mis-set. The diode is now
   0.15/2 um and the bottom device of the cascode stack works in moderate
   inversion.

1.6 Unity-gain frequency 0.89 MHz at ss_hot
   Weak-inversion transconductance falls with temperature. Cc was reduced to
   about 1.45 pF.

1.7 Cascode mirror out of saturation at ff_hot
   With the low-voltage cascode mirror's gates tied to c1, the mirror and its
   cascode sat 25 and 18 mV into triode at ff_hot. Sweeps of L from 0.25 to
   4 um and W from 0.15 to 2 um showed the mirror's VGS less its VDSsat never
   above 0.11 V there, against a cascode VDSsat floor near 0.13 V at 85 C. An
   NMOS follower now sets the mirror gates below c1, and the mirror's bias
   diode was narrowed to 0.25 um.

1.8 Follower shift tracked the threshold
   The new follower's shift reached 0.29 V at ss_cold, c1 rose to 0.79 V and
   the PMOS cascode went 13 mV into triode. The PMOS cascodes were widened to
   8 um and the fold bias diode to 0.35 um, which raises pc.

1.9 Output PMOS short of headroom at the top of the swing
   A near-minimum-L output PMOS sat 7 mV (ss_hot) and 13 mV (ff_hot) into
   triode at VDD - 0.15 V, because it cannot give enough VSG at the bottom
   current and a low enough VDSsat at the 1.44 times higher top current. It
   is now 8/0.5 um, chosen from a sweep of L from 0.25 to 1 um and W from 4
   to 14 um.

2. Pixel and column
-------------------

2.1 The n+ photodiode stalled the supply ramp
   With the kit's dantenna as the photodiode, the transient stopped with a
   collapsing time step during the supply ramp (0.26 us at ff_hot, 1.25 us at
   tt with the whole column). Its area diode has a soft-breakdown term that
   leaks tens of pA per um² at 1.1 V, 20 mV/us of droop at tt. The p+ diode
   dpantenna, 2 by 2 um, now stands in for the junction capacitance.

2.2 Reset leakage stopped integration at ff_hot
   A minimum sg13_lv_pmos reset switch leaked 338 pA at ff_hot, more than the
   photocurrent, so the photodiode never fell. A thick-oxide sg13_hv_pmos of
   0.15/0.6 um leaks 9 pA, at the price of a 27 to 50 mV kick at release.

2.3 Operating point lost with one hold node open
   The noise bench's operating point failed (gmin and source stepping) while
   the reset branch's switch was open, because that hold node has only
   leakage to set it. The bench sets rshunt to 1 Tohm before the operating
   point and checks the result against the end of its supply ramp.

2.4 Column drift at ff_hot
   The settle bench missed at ff_hot (5.5 us) because the 0.15/0.6 um reset
   switch leaked 9.7 pA into a 3 fF photodiode and drifted the column by up
   to 2.4 mV/us, while the readout itself settled in under 1 us. The reset
   switch is now 2 um long (0.76 pA at ff_hot) and the bench photodiode 4 by
   4 um. A longer switch alone made things worse, because its larger channel
   charge kicked the photodiode 145 mV above VDD and the kick drained at
   13 mV/us.

3. Benches
----------

3.1 Whole-column runs five times slower than needed
   The sequencer's clock came in through a kit buffer, which switched twice
   a period and forced about 50 short time steps at each edge, so 100 rows of
   the logic alone took 25 CPU minutes. The bench clock (1 ns edges through
   100 ohm) now drives the bridge directly. An XSPICE digital oscillator was
   tried as well and was faster still, but the analog side then rejected
   steps behind the co-simulation, and Icarus reported time reversals.

3.2 Reset and sample overlap at tick 36
   shr rose 86 ps before the pixel reset line, because the reset path has an
   OR gate and 50 fF of wire against 20 fF on shr. A kit delay cell
   (sg13g2_dlygate4sd3_1) now sits in front of both sample-line drivers, which
   leaves 186 to 274 ps of margin at the four corners.

3.3 Bridge threshold band clocked the sequencer twice
   With in_low below in_high, the input bridge passed an unknown level on
   every edge, and Icarus counted 0 to x and x to 1 as two clock edges, so a
   row took 3.5 us. Both thresholds now sit at half the logic supply.

3.4 Reset released on a clock edge
   The first bench release of rst_n fell exactly on a clock edge, so the
   synchroniser's response depended on the simulator's ordering. Each bench
   now releases the reset in the clock's low phase.

3.5 Settle calibration missed at ss_cold
   The settle bench's first photocurrent guess of 830 pA drove the bottom
   column to ground at ss_cold, and a secant through that clipped point missed
   again on the next pass. The first guesses are now smaller and ordered so
   that the pixels' points lie on one curve, which is interpolated.

3.6 cds light profile too close to the 50 mV edge
   The first full sign-off run gave a smallest column difference of 49.5 mV
   at ss_cold, 0.5 mV inside the rule that the differences must reach 50 mV,
   while ff_hot reached only 42.5 mV against the 40 mV floor. The light
   profile was widened (145 to 780 pA) and the floor for a meaningful gain
   lowered to 30 mV, which gives 39 to 45.5 mV and 321 to 346 mV at the four
   corners.

3.7 Measurements printed by decks were taken as figures
   A meas inside .control prints name = value lines that signoff reads as
   figures, so every measurement moved to the Python post scripts.

3.8 Photodiodes discharged by the simulator's gmin
   ngspice puts gmin across each of the three junctions of dpantenna. At the
   default 1 pS this drained a photodiode by about 3 pA at 1 V and drifted the
   column by about 0.5 mV/us, which read as slow settling (3.4 to 4.2 us)
   although the buffer had settled in about 1 us. The junction model itself
   leaks a few fA. gmin is set to 1e-15 for every bench.

4. Sequencer flow
-----------------

4.1 Slow and fast timing on the same parasitics
   The flow's timing step scaled the extracted wiring for each corner, but it
   called adjust_rc before extract_parasitics, which only scales what is
   already extracted, so both corners saw 0.458 pF of wiring. The scaling now
   follows the extraction, giving 0.519 pF at slow and 0.416 pF at fast.

4.2 Flow stopped under a parallel make
   With the two sign-off configurations started side by side from one make
   with -j 2, the flow's own make inherited the job server through MAKEFLAGS,
   ran its steps out of order and stopped on a missing floorplan file.
   flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL before the flow,
   and the configurations run one after the other again, which was also
   faster (the column's run keeps all cores busy until its cds runs end).

5. Corners, mismatch and drawing
--------------------------------

The notes below come from development runs on the schematic netlists
(`signoff sim signoff/readout.toml BENCH --corner CORNER`, and
`python3 sizing/offset_budget.py`), none of which is kept.

5.1 Offset row met by one seed's luck
   The offset bench read 2.51 mV at the configured seed and 3.00 mV at tt at
   another seed, against 3 mV. The device budget (doc/offset.rst) put 1.95 mV
   of the 2.32 mV at tt in the cascode mirror xmn1/xmn2 at 0.25/4 um, where
   the width spread alone is a 1.6% current error. The mirror is now 0.5/8 um
   at the same gm/ID, which gives 1.60 mV by the budget and 1.61 mV at the
   configured seed. The fourfold gate area moved the pole at the mirror gates
   (the driving follower's gm over the gate capacitance, from a one-off
   ngspice operating point at ff_hot) from about 30 to 9 times the
   unity-gain frequency, under the plan's 10 times, so that follower now
   runs at 0.4 uA (a second unit finger, xmlk2). This costs 0.24 uW and
   brings the pole near 18 times. Phase margin moved from
   78.3 to 78.6 deg at ff_hot.

5.2 Reset switch under the kit's least width
   The pixel's sg13_hv_pmos reset switch was 0.15/2 um, under the kit's
   0.30 um for thick-oxide devices. At 0.3/4 um (the same W/L) the larger
   channel charge kicked the photodiode 128 mV at tt and 180 mV above VDD at
   ff_hot, where the select switch holds the column, so the settle bench's
   light calibration failed. At 0.3/1 um the kick was back near 36 mV, but
   the fourfold W/L leaked pd upward by 0.26 mV/us at the bottom of the
   swing and the falling step took 2.18 us at ff_hot (the buffer itself
   0.95 us). At 0.3/1.5 um it took 1.43 us. The switch is now 0.3/2 um:
   1.30 us at ff_hot, with a kick of 67 mV at tt and 96 mV at ff_hot, and the
   reset level is 0.600 V at ss_cold.

5.3 cds bench short of 30 mV at ff_hot
   With the 0.3/2 um reset switch the photodiode starts about 96 mV above
   VDD at ff_hot, where the select switch, not the follower, sets the column.
   The first part of the photodiode's fall therefore does not reach the
   column, and the darkest row gave 27.6 mV against the bench's 30 mV floor.
   The light profile now starts at 160 pA instead of 145 pA, which gives 32 to
   44 mV for the darkest row and 305 to 335 mV for the brightest at the four
   corners, so both ends of the 50 to 300 mV range are still crossed.

5.4 Figures before and after
   The changes of notes 5.1 to 5.3 and the removal of the estimated wire
   loads moved the schematic figures as below. Before is the last
   `signoff run signoff/readout.toml` on the schematic of the earlier
   design; after is `signoff sim signoff/readout.toml power loop settle
   offset cds column noise --schematic` of the present one. Each figure is
   the worst over the corners of its row.

   ======================== ========== ========== ==========
   Row                      Limit      Before     After
   ======================== ========== ========== ==========
   power (uW)               <= 24      11.65      11.93
   ugb_flat_low             >= 0.8     0.916      0.916
   ugb_flat_high            <= 1.2     1.087      1.088
   phase_margin (deg)       >= 55      78.3       78.5
   settle_rise (us)         <= 3       1.20       1.19
   settle_fall (us)         <= 3       1.35       1.30
   offset_spread (mV)       <= 3       2.51       1.61
   cds_gain_low             >= 0.99    1.0014     1.0014
   cds_gain_high            <= 1.01    1.0030     1.0032
   function (%)             <= 1       0.29       0.29
   noise (uV rms)           <= 500     254        253
   reset_level (V)          >= 0.5     0.596      0.600
   sat_margin_low (mV)      >= 0       6.4        6.5
   sat_margin_high (mV)     >= 0       2.7        2.7
   function_mismatch (%)    <= 1       0.74       0.65
   ======================== ========== ========== ==========

6. Column model
---------------

The notes below come from development runs of the model bench,
`signoff sim signoff/readout.toml model pixel` at the four corners of the
lock (the buffer extracted from build/gds/rrbuf.gds, the other cells as
schematics), none of which is kept. model.cds_diff_mv is the worst
difference of the settled CDS output between the model and the transistor
column over the column bench's rows.

6.1 Follower fit extrapolated above the sweep
   The first pixel run swept the photodiode only below its reset level, and
   the fitted quadratic gave the column 10 mV or more above the transistor
   column for the brightest pixel's reset read. The select switch, with its
   gate at the logic supply, clamps the column near the reset level: a
   photodiode at 1.2664 V gave a column of 0.7715 V, at 1.2462 V 0.7677 V and
   at 1.174 V 0.7399 V at tt, so the top 100 mV of the photodiode are
   compressed. The sweep now starts 0.1 V above VDD, and the model's follower
   is a line bent smoothly into a clamp (col_clamp_v, col_knee_v) fitted
   over the whole sweep.

6.2 Dark current read from the deselection kick
   Deselecting a pixel lifts its photodiode by about 22 mV at tt through the
   follower's gate-source capacitance, and reselecting it undoes the lift.
   A dark current fitted from one long hold across a deselection took the
   kick for a discharge. The pixel run now takes the photodiode through the
   column's cycle of two rows, so that each read sees the same kick twice,
   once each way.

6.3 Negative photodiode capacitance from the charge fit
   Fitting capacitance, its slope, dark current and its slope in one least
   squares over the cycles gave -42 fF at tt and -15 to -35 fF at the other
   corners: the integral of each cycle's drop, which carried the dark
   current's slope, grows almost in proportion to the drop itself, so the
   columns of the fit were nearly collinear. The dark discharge is now
   measured apart, as the photodiode's slope in the 2.5 us after each
   reselection, where it holds unlit at that cycle's level, and fitted as a
   line in the drop; the capacitance fit then takes that dark drop off each
   cycle. The fit gives 11.27 fF at tt and 11.30 to 11.70 fF at the other
   corners, with charge residuals of 0.007 to 0.10 fC.

6.4 Buffer levels not settled at the slow corners
   The buffer run's first level fell from 0.6 to 0.15 V and was read 1.5 us
   later, still 7 mV short at ss_cold, so the fitted buffer gain came out at
   0.9927. The levels now descend from VDD - 0.15 V in quarter steps with
   3 us each, and the fitted gain is 0.99999 to 1.00000 at the four corners.

6.5 Agreement at ff_hot
   At ff_hot the reset leaves the photodiode about 90 mV above VDD, where the
   reset switch's drain junction to its n-well leaks forward. The dark
   discharge there falls from 8.0 pA at a 10 mV drop to 0.4 pA at 137 mV,
   and turns into a charging current of 1.1 pA at 770 mV, where the reset
   switch's leakage from VDD wins. The model's dark law is a line in the
   drop, which cannot follow the exponential top, and the agreement at
   ff_hot is 2.16 mV against 0.44 to 0.68 mV at the other corners (the row
   judges tt alone, with 2 mV). Before notes 6.3 and 6.4 the agreement was
   0.33, 2.58, 1.96 and 3.62 mV at tt, ss_cold, ss_hot and ff_hot.

7. Drain select and row drivers
-------------------------------

The notes below were met when the select switch moved into the follower's
drain and the row lines moved onto the analog supply. Their figures come from
development runs of `signoff sim signoff/readout.toml BENCH --corner CORNER`
on the schematic pixel, row logic and column source with the buffer
extracted, or from a copy of that run's deck with one source changed, as
each note says. None of those runs is kept.

7.1 Row drivers wired output first
   The settle bench's drivers had been kit buffers, whose output is their
   first port, and the new level shifters were placed with the same order.
   Every pixel stayed in reset and the light calibration saw no step at all.
   The shifter's input is now its first port in every bench.

7.2 Photodiode bootstrapped by an unselected column
   With both selects off, the column falls to ground and each follower's
   channel, source on the column and drain floating, charges its gate. On
   selection the drain and the column rise and pd was lifted by 0.37 V at
   tt (settle bench, deck copy with probes). A row is always read in the
   column, so the settle bench now reads pixel 1 through the integration, as
   the sequencer would.

7.3 Fixed-pattern noise from an unmatched first reset
   The first fpn bench released pixel 0's first reset while pixel 1 was
   read, and its row reset while selected. The two kicks then differ by the
   reset switch's threshold, and the mid-light CDS spread over 30 samples at
   tt was 1.52 mV, with 1.38 mV already in the photodiode's integration
   drop. Each pixel now leaves its first reset while selected, as in the
   column, and the spread is 0.15 mV.

7.4 Slow settling at ff_hot with a low logic supply
   With the logic at 1.08 V under VDD at 1.32 V the settle bench's rising
   step took 3.89 us (residue 1.44 mV at 3 us), because the reset kick left
   the dark photodiode 95 mV above VDD, where the reset switch's drain
   junction leaks forward and the column drifts. Driving the reset lines
   with a 50 ns edge drained the kick to 32 mV in a deck copy, so the reset
   lines now have their own driver (resetdriver) with a starved pull-up.
   The kick at ff_hot is 39 mV and the rising step 0.71 us, with and without
   the split supply.

7.5 Reset release against shr
   Every line through a shifter left 0.09 ns between the reset line passing
   90% and shr passing 10% at tt (seqcheck). The slow reset release made it
   negative, so the sequencer now ends the reset at tick 35, one tick before
   shr rises at 36. The margin is 32 to 48 ns at the four corners and
   33.7 ns at ss_hot with the logic at 1.32 V over VDD at 1.08 V, after the
   driver's pull-up went from 4 to 3 um of length (11.8 ns at ss_hot
   before).

7.6 Idle check inside the enable's latency
   The seqcheck bench judged the lines 300 ns after en fell. The enable's
   synchroniser adds two clocks, and the slow reset release about 60 ns, so
   one reset line was still at 1.04 V there and disabled_idle_ok read 0. The
   check now starts 400 ns after en falls.

7.7 Column current held by the source's output conductance
   The column source's units went from 2/4 um to 4/8 um to raise gm/gds,
   but in the sg13_lv models the output still rises about 0.5 uA/V near
   1 uA, so the column current at tt fell only from 1.32 to 1.26 uA. A
   smaller ratio would take the current at ss_cold's reset level (1.18 uA)
   close to its 1.0 uA row.

7.8 cds bench above the rated floor
   With the clamp gone, dim light reaches the column at the follower's full
   gain, and the cds bench's photocurrent ramp of 160 to 780 pA gave column
   differences of 81 to 398 mV at the four corners, with no row near the
   rated 50 mV, so its measurement gave no figure. The ramp now runs from
   70 to 700 pA.

7.9 Sample lines during the supply ramp
   With the logic at 1.08 V under VDD at 1.32 V at ff_hot, seqcheck counted
   one overlap at 0.19 us: the analog supply stood near 0.26 V, and every
   shifter's output sat at about half of it, both sample lines at 0.13 to
   0.15 V, above 10% of the final VDD. No switch conducts there, and the
   sequencer is held in reset. The overlap is now judged from the end of
   the supply ramp (1.05 us), as the power-on figures are.

7.10 fpn bench stalled in a few samples
   Fed from ideal 1 ns source edges straight into the row drivers, the fpn
   bench stopped with a time step too small at a photodiode's junction in 1
   to 3 of 30 samples, each time within 1 ns of a control edge. A 2 ns step
   limit, a larger gmin, a 5 ns edge or the order of the select edges each
   moved the stall to other samples. Kit buffers on the logic supply now
   drive the shifters, as the decoder's gates do in the column, and 30 of 30
   samples ran at tt on the schematic and the extracted buffer, and at a
   second seed.

7.11 Model settling on a large fall
   The column bench's light only rises from row to row, so every step that
   model_dynamics judges is a fall of the signal hold. In a copy with the
   light at 0, 150, 750 and 450 pA, the model bench at tt (buffer extracted)
   met a rising step within 0.95 mV, but the 600 pA fall before it missed
   by 3.05 mV at 0.6 us, where the model's buffer leaves its slew too soon.
   The bench keeps its rising light, and the model's large-signal fall is
   open.

7.12 Model block runs after the drain select
   In the model bench's pixel run at tt (buffer extracted), c_pd came out at
   10.0 fF instead of 11.3 fF while column b was left to fall with no pixel
   holding it, and i_dark came out negative with its hold window starting
   0.5 us after reselection, inside the reselection's settling. A second
   pixel now holds column b near its reset level, as the other row does in
   the column, and the window starts 1.0 us after reselection.

8. Standby between frames
-------------------------

The notes below were met when the buffer and the column source gained
standby and the sequencer gained frames. Their figures come from development
runs of `signoff sim signoff/readout.toml BENCH --corner tt --schematic`, from
`python3 sizing/standby_budget.py` and from ngspice decks with ideal controls
that are not kept, as each note says.

8.1 Thick-oxide switch in the replica's drain
   The first cut put the switch of the current-sensing replica in its drain.
   An NMOS switch whose gate is at VDD holds its source a threshold below,
   about VDD - 0.7 V, so at high common mode the replica had no headroom and
   the shifted tail stayed on. The UGB ratios moved from 0.978 and 1.041 to
   0.914 and 1.119 (loop bench, tt, schematic). Both switch-circuit branches
   are now cut at their sources, with widths that follow xmst and xmsr, and
   the ratios are 0.968 and 1.040.

8.2 Bias branches cut in their drains
   The pb and pc branches are cut between their NMOS mirror outputs and the
   diode-connected PMOS, where the switch lowers the mirror's drain voltage
   from about 0.85 V to 0.5 V. The fold and cascode bias currents fall a
   little with the output conductance, so power falls from 11.88 to
   11.28 uW and the rising settle from 0.925 to 0.995 us at tt (schematic).
   Cutting them at the sources instead would change every mirror ratio of
   ibias, so the drain cut is kept and the margins are recorded.

8.3 Gate leakage of the node pulls
   The first pulls were lv devices, which are on in standby with their gates
   at a rail. An lv NMOS gate at 1.2 V leaks about 0.5 nA/um2 at tt and
   4.8 nA/um2 at ff_hot at 1.32 V (ngspice, one device), and the output
   pull and the delay inverter's pull-up alone carried about 0.3 nA at tt.
   Every device that is on in standby is now thick oxide, whose gate does
   not tunnel.

8.4 c2 free while the output is pulled down
   Without the pull on c2, the output's fall drags c2 down through the
   Miller capacitor and the output PMOS sinks 3.2 uA into the output pull
   in standby (deck with ideal controls, tt). The pull on c2 is strong, and
   the output pull waits for the slow rise of stby_d. The planted fault
   standby_c2_free leaves c2 free.

8.5 First row after standby lifted by the column's wake
   In the first frame bench the lead-in selected the frame's last row and
   released the first row's pixel as the lead-in began. The column rose from
   ground to the reset level within 100 ns of the release and lifted that
   photodiode by 147 mV through its follower's channel, as in note 7.2, and
   the first row's CDS was 167 mV off a steady row's at tt. The lead-in was
   made to select the first row itself and hold its pixel in reset until
   tick 35, which mended the first row alone (note 8.9).

8.6 Follower gate leakage of a pixel held in reset
   A pixel held in reset has its follower's gate at VDD and its channel at
   the grounded column, and the gate tunnels into it (the figure is in the
   datasheet's features). The frame bench takes the pixels from their own
   supply, and the model adds 120 of them to the average power.

8.7 Sample edges in the wake figure
   The frame bench judges the lead-in's output against the same tick of a
   steady row, which opens and closes its samples where the lead-in has
   none. The kicks of those edges, misaligned by about 1 ns between the two
   rows, read as a 7.0 us wake at tt against 4.46 us away from them. The
   output is not judged within 100 ns of a sample edge in either row.

8.8 Model dynamics after the standby change
   After the standby devices and the frame's lead-in, model_dynamics read
   2.18 mV on the extracted buffer at tt, against its 2 mV. The buffer's
   block run rested its rows for 1 us where the column rests for about
   3.5 us, and the input pairs' hand-over recovers over microseconds, so the
   fit followed a faster fall than the column's and the output stage's
   slope absorbed the difference (model bench at tt, run folders kept in
   development only). The block run now rests for the column's 7 us rows,
   the first stage saturates as its pair's tanh with its own lag, and the
   output node carries the Miller capacitor's current, which gives 0.94 mV.

8.9 First reads after standby of the rows that the lead-in passes over
   The frame bench read one pixel in every row, so it never released a row
   while the row was deselected. On the two-pixel column, with the decoder
   resetting a pixel only while its row is selected, every row but row 0 was
   released as stby fell and the column rose from ground, which lifted its
   photodiode above VDD through its follower's channel. Such a pixel also
   missed the kick of its deselection, which CDS cancels only for a pixel
   released while selected. At tt on the extracted buffer the dark pixel 1
   read -162.4 mV on its first read after standby against 1.35 mV on its
   second, and the lit one 134.7 mV against 229.4 mV (frame bench). A first
   mend reset and released the next row beside the read row, both selected.
   It met first_row at tt (0.21 mV), but each release then shared the
   column's current with another row, which lowered the reset level by 5 mV
   at tt (column bench). A pixel's dark level would then move with the
   thresholds of its two neighbours in an array, about 1 mV sigma by an
   estimate from that shift and the follower's threshold mismatch, which
   the two-pixel column cannot show. A second mend addressed the next row
   alone between the signal sample and the read row's reset. Its release
   came 200 ns after the column had left the read row's signal level, and
   the column settles with a time constant near 77 ns there, so a dark
   pixel read 0.65 mV more after a row held in reset than after a row lit to
   80 mV (frame bench at tt, a crosstalk of about 0.5%). Every row but the
   addressed one was then held in reset until the read row's reset ended,
   and the shutter addressed the next row alone, at VDD, so neither release
   started from another row's level. first_row_mv was then 0.06, 0.38,
   0.14 and 0.06 mV at tt, ss_cold, ss_hot and ff_hot (`signoff sim
   signoff/readout.toml frame --corner C`, buffer extracted). Note 9.1
   changed the order of the two releases.

8.10 First row after standby at ss_cold
   At ss_cold the first read of row 0 after standby lies 0.38 mV above its
   second read, against 0.06 mV at tt. The lead-in's shutter releases row 0
   3.9 us after stby falls, while the buffer is still waking (its output
   settles within 1 mV at 5.7 us there), and the current into the buffer's
   input moves the column that the released photodiode sees. In a copy of
   the frame bench at ss_cold whose buffer and buffer reference are kept out
   of standby, the same figure is 0.04 mV. The row keeps 0.62 mV of margin,
   so the lead-in stays one row long.

9. Light through the read
-------------------------

The notes below were met when the whole-column benches were given light
that stays on through a pixel's own read, as in use. Their figures come
from development runs of a 14-row copy of the cds bench with the light held
through each row and stepped at each row's start, buffer extracted (`signoff
sim` at the corner named), and from a DC sweep of the sample switch. None of
those runs is kept.

9.1 Reset sample that carried half the light
   The shutter released a row at tick 39 of the row before its read, 61
   ticks before its signal sample, while the read row's own reset ended at
   tick 35, 31 ticks before its reset sample at tick 66. Under steady light
   the reset sample already held 31 ticks of light, so the column difference
   held only 30, and a 300 mV difference needed the column about 610 mV
   below its reset level at the signal sample. At ss_cold the difference
   reached only 274.6 mV before the signal sample met ground, and rows whose
   signal sample lay below 20 mV read a gain of 1.011 to 1.06. The benches
   had lit a pixel only while the other row was read, so neither sample saw
   light. The read row is now reset first, the shutter releases the next
   row at tick 36, and the read row is reset again and released at tick 40,
   with shr from tick 41 to tick 50. A read is then exposed for 64 ticks,
   its reset sample takes 10 of them, and the column reaches 300 mV of
   difference with its signal sample near 0.28 V at ss_cold.

9.2 Hold lag at the reset sample's level
   With the new order the gain at ss_cold was still 1.0105 to 1.0110 from
   150 to 300 mV. Under light the column falls through both samples, and
   each hold lags it by its time constant, 115 to 175 ns, which is longer at
   the reset sample's level than at the signal sample's. Most of the excess
   at ss_cold came from the sample switch, whose 1 um PMOS left the gate at
   19 kohm at 0.6 V against 5 kohm at 0.4 V. A 3 um PMOS brings it to 12
   kohm at 0.6 V and the gain to 1.0063 to 1.0078 there (1.0052 to 1.0069
   at tt). Both devices at 2 um gave 1.0060 to 1.0079 at tt, where the
   NMOS's larger injection outweighed its lower resistance. What remains
   is the buffer's own lag, about 20 ns longer at the reset level, and the
   photodiode's faster fall near VDD, where its capacitance is smaller.

9.3 Model lag that grew at low levels
   On the new column bench model_agreement read 2.10 mV at tt against
   2 mV, on the row of 316 mV. Its column difference matched the
   transistors' within 0.4 mV, but its signal hold lagged the column by
   148 ns at 0.445 V, where the transistors' lagged by 124 ns, while both
   lagged by about 147 ns at the reset level. The model's first stage
   integrated a small error at a rate scaled by the tail current, which
   grows with the common mode, so its gain fell at low levels, where the
   constant-gm stage holds the transistors' flat (unity-gain frequency
   within 4% at tt). The tail now scales only the slew, in the model and in
   its fit, and the row reads 0.97 mV (`signoff sim signoff/readout.toml
   model --corner tt`).

9.4 First row after standby under the new order
   With the shutter at tick 36, row 0's first read after standby lies above
   its next read by 0.39 mV dark and 0.19 mV lit at tt, and by 0.56 and
   0.24 mV at ss_hot, against 0.06 and 0.14 mV before (frame bench, `signoff
   sim signoff/readout.toml frame --corner C`). The lead-in's shutter now
   releases row 0 3.6 us after stby falls, while the buffer's output is
   still slewing up from ground, as in note 8.10. In a copy of the frame
   bench at tt whose buffer and buffer reference are kept out of standby,
   the figure is 0.064 mV. The row keeps 0.44 mV of margin at ss_hot, so
   the lead-in stays one row long.

9.5 Noise bench's operating point
   With the 3 um sample PMOS the noise bench's operating point at tt, after
   gmin and source stepping failed, fell onto a state with the hold at
   0.0625 V against 0.5801 V at the end of its supply ramp, and the bench
   gave no figure (.ci/run of commit a14e796). Every node's shunt went from
   1 Tohm to 100 Gohm, which finds the ramp's state at every corner (221,
   201, 228 and 256 uV rms at tt, ss_cold, ss_hot and ff_hot). A 10 Tohm
   shunt fell onto the same wrong state, and more gmin and source steps
   stopped on a time step too small.
