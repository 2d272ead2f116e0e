.. ==============================================================================
.. design_review.rst   findings against the column readout plan
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before the first circuit by reviewers who had only the
specification and the plan, and a second time later from the plan and the
specification alone. The table below holds each finding that held, with the
fix that is now in the design and the bench, figure or test that covers it.
Where a run is still missing, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase margin near 48 deg at ff_hot and 0.15 V, because the level
       shifter's pole sat only 7 to 9 times above the unity-gain frequency and
       the output pole near 2.2 times.
     - Serious
     - Level-shifter followers at 0.8 uA, unity-gain frequency near 1 MHz with
       Cc near 1.5 pF, output stage sized for its pole, NMOS mirror at gm/ID of
       8 or less.
     - loop bench, pm_min_deg, ls_pole_mhz and ls_zero_mhz at all four
       corners; sizing/levelshift.py compares the pole and zero with equations
       3.10 and 3.11 of the thesis. In `signoff run signoff/readout.toml`
       (extracted buffer) the phase margin is 73.1 deg or more, the output
       pole 2.50 times the unity-gain frequency at ff_hot, short of the plan's
       3 times, and the level shifter's pole 17.2 times at ff_hot and 18.1
       times at tt, short of the plan's 20 times (24.5 and 25.3 on the
       schematic). Two attempts and an analysis show that 3 times for the
       output pole needs about 21% more output gm, which costs either the
       12 uW stretch row or the 1.0 MHz bandwidth at ss_hot. The level
       shifter's pole lost its margin to about 40 fF of wiring on each
       shifted gate (open items).
   * - R2
     - Charge injection alone took the 1% CDS gain allowance at 50 mV.
     - Serious
     - The 1% is shared out, switch gates near 0.5 um² a device.
     - cds bench (gain_min, gain_max) and column bench at every corner; the
       settle bench prints residue_mv at 3 us; the switch bench prints
       injection_gain_error_pct.
   * - R3
     - A pixel that integrates through both samples gives CDS of half the
       column fall and leaves no room for 300 mV at ss_cold.
     - Serious
     - Two bench pixels read in alternate rows, photocurrent gated to the other
       row's read; follower and select at L of 0.5 um.
     - column bench prints reset_level_v at every corner; the project row
       reset_level holds it at 0.5 V or more; the cds bench must reach 300 mV
       at ss_cold to print a figure.
   * - R4
     - The power bench measured an idle column with sel low.
     - Serious
     - Power averaged over whole rows with the sequencer running, on the
       analog supply alone.
     - power bench; benches/post/power.py gives no figure when no row is
       selected for more than 1% of the window (tests/test_power.py).
   * - R5
     - The first read of a pixel that was never reset gave a 7% gain error.
     - Serious
     - pix_rst_n held low while rst_n is low, first read of each pixel
       discarded, no figure with fewer rows than stated, photodiode as a kit
       diode.
     - benches/post/rows.py and its tests; column and cds benches; the logic
       bench's reset test in Icarus (logic_reset, reset_unknowns), with the
       planted fault row_counter_unreset.
   * - R6
     - A clipped follower or a still hold node could print a passing figure.
     - Risk
     - No offset when any output is more than 15 mV from vcm, no settling time
       unless the held step is within 1% of the column step.
     - tests/test_offset.py and tests/test_settle.py, each with cases that
       must give no value.
   * - R7
     - The offset steps by about 2 mV sigma across the pair hand-over.
     - Risk
     - Hand-over placed low, level-shifter followers sized for matching.
     - The project's stretch row function_mismatch, the column bench with 30
       mismatch samples at ss_cold, printed in CI (worst 0.41 % gain error in
       `signoff run signoff/readout.toml`, extracted buffer, and 0.65 % in the
       schematic run named in the README).
   * - R8
     - No headroom above the first-stage output at ff_hot.
     - Risk
     - Output PMOS at near-minimum L and an inversion coefficient near 0.3.
     - loop bench, sat_margin_low_mv and sat_margin_high_mv, held at 0 mV or
       more by the project rows sat_margin_low and sat_margin_high at every
       corner. The least margin is 2.7 mV (ff_hot, VDD - 0.15 V, in
       `signoff run signoff/readout.toml`, extracted buffer). With mismatch,
       see F4.
   * - S1
     - Rows that must hold on the extracted buffer are judged on the schematic,
       so layout wiring could remove phase margin unseen.
     - Serious
     - A second configuration of kind analog for rrbuf, with the power,
       bandwidth, phase margin and settling rows at the same limits, run on the
       extracted netlist, and the buffer's layout key in the column's
       configuration.
     - signoff/rrbuf.toml (DRC, LVS, extraction and the six rows at every
       corner) and signoff/readout.toml, where every row now runs on the
       extracted buffer. Closed.
   * - S2
     - Settling and gain figures could pass on a column that never made a
       0.3 V swing, as at ss_cold with a low reset level.
     - Serious
     - No settling figure unless the column step is 0.3 V or more, no cds
       figure unless the column differences reach both 50 mV and 300 mV.
     - benches/post/settle.py and benches/post/cds.py with their tests
       (test_small_step_fails, test_cds_unreached_range_fails).

2. Findings on the first transistor cut
---------------------------------------

The first transistor cut was reviewed once it ran at every corner. The table
below holds each finding, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The offset row read 2.51 mV at the configured seed and 3.00 mV at
       another, against 3 mV.
     - Serious
     - The cascode mirror xmn1/xmn2, 1.95 of the 2.32 mV of the budget at tt,
       went from 0.25/4 to 0.5/8 um at the same gm/ID. The budget is now 1.60
       mV at tt and at most 1.94 mV at any corner and common mode.
     - offset_spread as locked; sizing/offset_budget.py with its table in
       doc/offset.rst; `make offset-seeds`, the offset bench at seeds 2, 3
       and 4 (1.79, 1.23 and 1.27 mV, least margin 1.21 mV, schematic).
   * - F2
     - The pixel's thick-oxide reset switch was 0.15 um wide, under the kit's
       0.30 um.
     - Serious
     - Every device at or above the kit's least W and L. The reset switch is
       0.3/2 um, chosen from four lengths by the settle bench at ff_hot
       (doc/failures.rst, note 5.2).
     - tests/test_cells.py, which reads the kit's PCell minimums; the settle,
       column and reset_level rows at every corner.
   * - F3
     - The settle figure at ff_hot was the column's leakage drift, not the
       buffer.
     - Risk
     - The settle bench also prints the buffer's own settling (hold minus
       column within 1 mV of its final difference).
     - settle.buffer_rise_us and settle.buffer_fall_us, schematic and
       extracted, in the README's results; tests/test_settle.py.
   * - F4
     - A few mV of saturation margin at the top of the range at ff_hot could
       be lost to mismatch.
     - Risk
     - A mismatch run of the loop bench at ff_hot. Two of 12 samples lose
       saturation at 0.15 V (xmc2, down to -1.8 mV), while the unity-gain
       ratios, phase margin and loop gain hold in every sample, so the
       circuit is unchanged.
     - `make loop-mismatch` and doc/loop_mismatch.rst (schematic).
   * - F5
     - Slow transistors with fast passives, and the reverse, were never run.
     - Risk
     - A configuration of the project's own outside signoff/ with those
       corners at both supply ends.
     - corners/crossings.toml, `make crossings` and doc/crossings.rst
       (schematic).
   * - F6
     - The pending item for own rule scripts stood for a check that signoff's
       DRC already makes with the kit's whole deck.
     - Process
     - The item is removed and no DRC script is written. The drawn buffer
       passes the kit's deck, latch-up and metal spacing rules included.
     - signoff/pending; the drc check of signoff/rrbuf.toml.

3. Changes since the review
---------------------------

The first transistor cut changed the plan in the places below. They have not
been through a review of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Two PMOS clamps (xmk1, xmk2) on the shifted pair's gates, gated by the
       fold bias
     - At ff_hot the saturated level shifter drove the shifted gates to VDD,
       the shifted pair went into triode and shorted the fold nodes, and the
       unity-gain frequency fell 25% above 1.0 V.
   * - Thick-oxide reset switch in the pixel (sg13_hv_pmos, 0.3/2 um)
     - Thin-oxide PMOS switches leaked 25 to 340 pA into the photodiode at
       ff_hot, as much as the photocurrent.
   * - Bench photodiode as the kit's p+ diode, 4 by 4 um
     - The n+ diode's soft-breakdown term leaks tens of pA/um² and stalled
       the supply ramp at hot corners.
   * - Delay cell in front of both sample-line drivers
     - shr rose 86 ps before the pixel reset line was released at tick 36.
   * - Output stage at 2.9 uA instead of 2.5 uA, input pairs at gm/ID near 30
     - Output pole, and bandwidth at ss_hot with Cc near 1.45 pF.
   * - NMOS follower (xmlf, xmlk and xmlk2, 0.4 uA) between c1 and the
       cascode mirror's gates
     - With the gates on c1 the mirror and its cascode could not both
       saturate at ff_hot (margins of -25 and -18 mV), because the mirror's
       VGS less its VDSsat never exceeds 0.11 V there.
   * - Output PMOS at L = 0.5 um and gm/ID near 20, not near-minimum L
     - Its VDSsat must stay under 0.15 V at the top of the swing, where its
       current is 1.44 times that at the bottom at ff_hot, while its VSG
       still covers the fold source and cascode.
   * - Cascode mirror xmn1/xmn2 at 0.5/8 um
     - Offset (F1); the follower that drives its gates runs at 0.4 uA so
       that their pole stays near 20 times the unity-gain frequency.
   * - Level-shifter current sources xmlb1 and xmlb2 drawn side by side in
       their own row, not beside the fold sources
     - Interleaving them with the fold sources doubled the wire on the
       shifted gates.
   * - Pixel reset lines driven by their own shifter (resetdriver) with a
       starved pull-up, released over about 50 ns, and the reset ending at
       tick 35 instead of 36
     - The reset switch's channel charge kicked the photodiode 95 mV above
       VDD at ff_hot, where its drain junction leaks forward, and the rising
       step then took 3.89 us with the logic at 1.08 V (doc/failures.rst,
       note 7.4). shr rose one tick later, at tick 36 (now the read row's
       release is at tick 40 and shr rises at 41), so the slow release ends
       before it.
   * - Column source units at 4/8 um instead of 2/4 um
     - A higher gm/gds brings the column current at the higher reset level
       nearer the plan's 1 uA (note 7.7).

4. Findings from the model
--------------------------

The column model and its block runs showed the cases below, which the plan
did not foresee. Neither is a row of the specification. The table gives the
case, the action taken and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The select switch, with its gate at the logic supply, clamps the
       column near the reset level. The first 100 mV or so of a
       photodiode's fall move the column a fifth to a third as much
       as the follower's gain would, so dim light is compressed, and the
       model's CDS transfer deviates from a line by 5.8% of its span at dark.
     - Risk
     - Closed by G1 (section 5): the select sits in the follower's drain,
       no clamp is left, and the model's follower is one curve over the
       whole swing.
     - The model bench's pixel sweep at every corner; `make model-transfer`
       and doc/model_transfer.rst (model); doc/datasheet.rst, section 8.
   * - M2
     - At ff_hot the reset leaves the photodiode about 90 mV above VDD, where
       the reset switch's drain leaks forward into its n-well, and the dark
       discharge falls from 8 pA to 0.4 pA over the first 137 mV of drop (a
       development run of the model bench's pixel deck at ff_hot, buffer
       extracted).
     - Risk
     - The reset lines are released over about 50 ns (section 3), which
       takes the kick at ff_hot from 95 to 39 mV (pixel bench). The model's
       dark law stays a line in the drop.
     - model.cds_diff_mv at every corner in `signoff run
       signoff/readout.toml`; doc/failures.rst, note 6.5.

5. Review of the built column
-----------------------------

A review of the built column, against the specification, the plan and the
design as it stood, found the cases below, which no row of the time could
see. The table gives each with its fix and the row, run or test that now
covers it. Figures without a run name come from the pixel, settle and seqcheck
benches in the `signoff run signoff/readout.toml` of .ci/run in a fresh
clone, on the schematic pixel, row logic and column source with the buffer
extracted, and the kicks from the pixel bench of `signoff sim` at ff_hot on
the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The reset level lay in the select switch's clamp, so the reset
       sample followed the select switch and the signal sample the
       follower. CDS cancelled neither threshold, a 30-sample run gave 3 to
       4.6 mV of spread in the CDS output, and dim light was compressed.
     - Serious
     - The select is a PMOS in the follower's drain, on while sel_n is low,
       and the column follows the follower at both samples. The reset
       level is 0.648 V at ss_cold and 1.013 V at ff_hot (VDD - 0.307 V).
       The column's slope at the reset level is 0.992 to 0.996 of its
       slope 150 mV lower, and the CDS spread over 30 samples at tt is
       0.091 mV dark and 0.250 mV near 150 mV (fpn bench, buffer
       extracted, in .ci/run).
     - Rows reset_level, reset_headroom and reset_slope at every corner;
       fpn_dark and fpn_mid (30 samples, tt); doc/model_transfer.rst.
   * - G2
     - The row lines came from the logic supply. With the logic at 1.08 V
       under VDD at 1.32 V at ff_hot the off reset switch leaked 62 pA and
       the column bench gave no figure.
     - Serious
     - Every line that reaches a pixel or a sample switch passes a level
       shifter onto VDD (rowdriver, resetdriver). The reset lines are
       released over about 50 ns, which takes the kick at ff_hot from 95 to
       39 mV.
     - `make crossings`, split supplies at ff_hot and ss_cold, recorded in
       doc/crossings.rst.
   * - G3
     - The model was compared only on the settled CDS, so a model settling
       three times slower still passed.
     - Moderate
     - The model bench prints dyn_diff_mv on the signal hold at 0.3, 0.6
       and 1.0 us after each judged row's step. The model's buffer carries
       the charge shared by a hold capacitor as it closes.
     - Row model_dynamics at tt, printed at every corner; planted case
       model_slow_settling. The column bench's steps are all falls, and a
       larger fall misses (doc/failures.rst, note 7.11).
   * - G4
     - `make` failed in a new clone, en reached every register without a
       synchroniser, no row read the row logic's transistor figures, the
       shifter wells' junctions were left out of every loop figure, and the
       datasheet misdescribed the cascode mirror.
     - Minor
     - `make` builds the layout, en passes two flip-flops, seqcheck's
       figures are rows, and `make loop-well` adds each well's junction:
       the shifter's pole falls to 15.4 (tt) and 14.5 (ff_hot) times the
       unity-gain frequency, with 80.5 and 72.9 deg of phase margin. The
       plan's 20 times is not reached, and the 55 deg row holds.
     - .ci/run in a fresh clone; tb/sequencer_tb.sv and the logic test's
       planted case enable_split; rows row_overlap, row_wrong_reset and
       row_release_margin; doc/loop_well.rst.

6. Review of standby between frames
-----------------------------------

A review of the plan's standby, frames and column strip, before they were
built, found the cases below. The table gives each with its fix and the row,
run or test that now covers it. Figures without a run name come from the
frame and model benches of `signoff sim signoff/readout.toml` with the
buffer extracted, as each place says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Pulling the output to ground alone drags c2 down through the Miller
       capacitor, and the output PMOS sinks microamps into the pull. Bias
       devices with their gates at ground still leak, about 1/400 of their
       current at tt and 1/12 at ff_hot.
     - Serious
     - c2 is pulled to VDD by a strong thick-oxide switch, and the output
       pull waits for the slow rise of stby_d. Every branch whose only off
       device would be an lv NMOS has a thick-oxide switch, every other
       path passes a long lv PMOS at zero VSG, and every device that is on
       in standby is thick oxide, whose gate does not tunnel. The column
       source's mirror gate and the column go to ground.
     - Rows standby_typical (tt) and standby at every corner, from the end
       of 20 us of standby in the frame bench; the budget of section 6.1;
       planted fault standby_c2_free.
   * - H2
     - A first pixel that integrates longer than a steady row's reads more
       CDS, about 2.4 mV at ff_hot for 5 us more.
     - Serious
     - Every pixel is held in reset through standby. stby falls one whole
       row before the first read. That lead-in row holds every pixel in
       reset until its shutter releases the first row at tick 36, as every
       row's shutter releases the next row, so every pixel integrates for
       64 ticks before its read.
     - Row first_row at every corner, on the two-pixel column under steady
       light, dark and lit; row model_frames at tt; the sequencer's bench,
       which checks every row's CDS after standby with the model.
   * - H3
     - Wake had no budget and no margin: charging the bias gates from the
       reference, c2, the output's slew from ground and final settling add
       to about 6.7 us at ss_cold.
     - Serious
     - The lead-in gives the buffer a whole row and 3 us, 10 us from stby
       falling to the first sample. The budget of section 6.2 holds 1 us or
       more of margin to the 9 us row at ss_cold and ss_hot.
     - Row wake at every corner, judged over the lead-in against a steady
       row's same ticks.
   * - H4
     - A select gate above VDD needs about 1.5 V on a 1.2 V oxide. One cell
       holding both sample branches cannot match sample in LVS. The higher
       column at reset costs the stretch power row some current. The row
       counter counts 255 rows at most.
     - Minor
     - The select is a PMOS in the follower's drain (section 5, G1). The
       sample branch is one cell placed twice when the strip is drawn.
       Power is 11.28 uW at tt on the schematic, with the column current
       still 1.26 uA. ROWS is checked at elaboration to lie within 1 to
       255.
     - Rows power_low and column_current; tests/test_logic.py, which
       compiles ROWS of 0 and 256 and expects both to fail.
   * - H5
     - Rows the lead-in passes over were released deselected as the column
       woke from ground, and read a dark pixel 163 mV off at tt.
     - Serious
     - A shutter releases each row selected alone, one row before its read.
     - Rows first_row and model_frames.
   * - H6
     - Under steady light the reset sample held 31 of 61 ticks of light.
     - Serious
     - Shutter at tick 36, read row released at 40, shr 41 to 50, and a
       3 um sample PMOS.
     - cds rows, light through the read.

6.1 Standby current by device
.............................

The budget below splits the column's standby supply current at ff_hot by
the device it enters through. Most of it is subthreshold current of the
long PMOS whose gates are pulled to VDD (fold sources, level-shifter
sources, output stage) and gate current into the nodes held at VDD. The
whole column draws 11.6 nA there, against the 20 nA row, and the frame
bench gives the same on the schematic. The pixels are not in it: each pixel
held in reset, with its follower's gate at VDD over a grounded column, draws
a further current from its own supply (datasheet, section 1), which the
model counts in the average power.

.. include:: standby_budget.rst

6.2 Wake budget
...............

The table below splits the wake at ss_cold and ss_hot into its parts, from
the frame bench's milestones after stby falls: the buffer's bias gate within
2% of its woken level, the output passing a tenth of its level at the end of
the lead-in, and the output within 10 mV and within 1 mV of the last row's
read, the row that the lead-in addresses. The figures come from the frame
bench in .ci/run of commit a14e796, with the buffer extracted.

======================================== ======= ======= ====
Part                                     ss_cold ss_hot  Unit
======================================== ======= ======= ====
Bias gates charged from the reference    0.86    1.74    us
First stage and c2, to the output's rise 2.80    1.39    us
Output slew from ground                  1.65    1.79    us
Final settling to 1 mV                   0.42    0.42    us
Wake                                     5.73    5.34    us
Margin to the 9 us row                   3.27    3.66    us
Margin to the first sample at 10 us      4.27    4.66    us
======================================== ======= ======= ====
