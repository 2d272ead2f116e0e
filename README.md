# enkindle-readout

enkindle-readout is the column readout of an always-on vision chip on IHP
SG13G2. It takes a 3T pixel through its column line, a rail-to-rail
unity-gain buffer and correlated double sampling, at 11.35 uW a column while
it reads (power bench at tt, buffer extracted). Rows come in frames, and
between frames the column stands by at 0.87 nA, its pixels left out, while
each pixel held in reset draws 0.42 nA more from the pixels' supply. It
wakes in 4.9 us, and each pixel's first read after standby lies within
0.39 mV of its next read at the same light, dark and lit, on the two-pixel
column (frame bench at tt, buffer extracted), for 0.135 uW a column on
average at 120 rows and 10 frames a second (model bench at tt). Every row is
released by a shutter one row before its read, so every read is exposed for
the same 64 ticks, and its reset sample follows its release by 10 ticks,
so that the light stays on through both samples as in use.

The buffer's input stage is the dual n-channel constant-gm stage: a direct
NMOS pair and an identical pair behind a PMOS source-follower level shifter,
with a current-sensing switch that hands the tail current from the shifted
pair to the direct pair as the common mode rises. Its bandwidth therefore
stays flat from 0.15 V to VDD - 0.15 V, and the column settles alike from the
reset level down to black. doc/datasheet.rst is the column's datasheet.

## 1. Block diagram

```
 photodiode  +--------+   col   +-----------+  buf  +----------+  hold_sig
 (bench) --->| pixel3t|---+---->|  rrbuf    |--+--->| sample   |---||--- CDS out =
             +--------+   |     | follower  |  |    +----------+        hold_rst - hold_sig
                      1 pF line +-----------+  +--->| sample   |---||---
                          |                         +----------+  hold_rst
                    +-----------+        sel_n, pix_rst_n, shs, shr
                    | colsource |        <------ sequencer (rtl/) through level shifters
                    +-----------+                on the analog supply
```

The blocks below are each one hand-written SPICE subcircuit, except the
sequencer, which is synthesisable SystemVerilog.

| Block | File | Ports | Contents |
|---|---|---|---|
| pixel3t | cells/pixel3t.spice | pd col sel_n rst_n vdd vss | Thick-oxide PMOS hard reset to VDD (0.3/2 um), NMOS source follower (1/0.5 um) onto the column, PMOS select (1/0.5 um) in the follower's drain, on while sel_n is low |
| colsource | cells/colsource.spice | col ibias stby vdd vss | 1:4 NMOS mirror of 4/8 um units, 250 nA reference to 1.18 to 1.34 uA at the reset level (pixel bench, schematic); in standby its gate and the column go to ground through thick-oxide pulls |
| rowdriver | cells/rowdriver.spice | in out vddl vdd vss | Level shifter from the logic supply to VDD with a line driver, for the select and sample lines |
| resetdriver | cells/resetdriver.spice | in out vddl vdd vss | The same shifter with a starved pull-up (0.15/3 um), which releases the reset lines over about 50 ns |
| rrbuf | cells/rrbuf.spice, layout/rrbuf.py | inp inn out ibias stby vdd vss | Dual NMOS input pairs, level shifter, sensing switch, folded cascode, class-A output, Miller cap_cmim with rppd, 0.2 uA reference; standby by thick-oxide branch switches and node pulls, c2 to VDD before the output to ground; drawn |
| sample | cells/sample.spice | in hold ctl vdd vss | Transmission gate (NMOS 1/0.5 um, PMOS 3/0.5 um), complement inverter, 2 pF cap_cmim |
| sequencer | rtl/sequencer.sv | clk rst_n en start sel pix_rst_n shs shr stby row hold | 10 MHz, 70 clocks a row, frames of ROWS rows (1 to 255, 120 by default) on a start pulse, each after a lead-in row; in each row a shutter that addresses the next row alone, resets and releases it; standby with every pixel held in reset between frames and in reset; rst_n, en and start each through a two-flop synchroniser |

cells/column.spice wires two pixels with their bench photodiodes (the kit's
dpantenna, 4 by 4 um), the 1 pF line, the column source, the buffer as a
follower and both sample branches. benches/rowlogic.spice runs the sequencer
in ngspice through d_cosim and Icarus and drives the row lines through XSPICE
bridges and a two-pixel decoder of kit gates on a separate logic supply. The
decoder selects the pixel that row addresses while sel is high. The
addressed pixel follows pix_rst_n, the other one is held in reset while
hold is high, and both are held in reset while sel is low. After each row's
reset the sequencer addresses the next row, so each pixel is reset and
released selected alone one row before its own read. Every
line that reaches a pixel or a sample switch then passes a level shifter onto
the analog supply, so a logic supply below VDD never leaves a reset switch
half on, and the select lines are active low for the PMOS select. The
shifters draw from a source of their own in the benches, as row drivers at
the array's edge serve every column.

## 2. Layout

The buffer is the drawn block. layout/rrbuf.py places the kit's PCells one
at a time and draws straight wires on fixed tracks, and `make layout` writes
build/gds/rrbuf.gds from it (never committed), after checking every device,
port and passive against cells/rrbuf.spice. The cell measures 173.3 by
141.5 um, 24,532 um² (rrbuf.area_um2 of `signoff run signoff/rrbuf.toml`),
and its extracted wiring adds 897 fF. The standby devices raised it from
173.3 by 129.5 um and 773 fF, while c1, mg and c2 keep their earlier wiring
(19.9, 20.3 and 32.7 fF against 20.1, 21.4 and 32.4 fF).

The rows are laid out as follows, from the bottom.

| Row | Devices | Matching |
|---|---|---|
| NMOS bias and tails | 29 unit fingers of 1.4/4 um | mirror-symmetric about the reference, a dummy at each end |
| NMOS fold | xmn1/xmn2, xmnc1/xmnc2, xmlf, xmnt, xmnb | mirror with dummies, cascodes common-centroid |
| PMOS cascodes and bias | xmc1/xmc2, sensing-switch mirrors, xmcp, xmo, xmbp, xmb3 | cascodes common-centroid |
| PMOS fold sources | xmf1/xmf2, 32 unit fingers | common-centroid |
| NMOS input pairs | xm1/xm2, xm3/xm4, replica xms1/xms2 | each pair common-centroid in one row, replica split to both ends, dummies outside |
| PMOS level-shifter sources | xmlb1, xmlb2, clamps xmk1/xmk2 | side by side, clamps between them |
| Output | xmls1, xmls2, xrz, xcc | each follower in its own n-well with its body on its source, rppd in four straight segments, cap_cmim top plate on c2 |

The 18 thick-oxide standby devices sit at the ends of the bias, fold and
cascode rows, outside the dummies, so the matched fingers keep their order.
The c1 and mg pulls sit in the fold row and the c2 pull beside the c2
cascode, and the tracks of the nets that never leave their row are placed
away from c1 and mg.

The level-shifter sources are placed in a row of their own, next to the
followers, because interleaving them with the fold sources doubled the wire
on the shifted gates. Substrate and well ties lie within reach of every
device. Ports are labelled on Metal3 in the top cell. doc/plots/rrbuf_layout.png
shows the cell (`make layout-plot`).

![rrbuf layout](doc/plots/rrbuf_layout.png)

## 3. Results

The table below holds every row of the specification and of the project's own
configuration, with the buffer as extracted from its layout. The figures come
from `signoff run signoff/readout.toml` in .ci/run in a fresh clone of commit
3ab3700 (the buffer extracted, the pixel, row drivers, column source and
sample switches as schematics). In that run every row passed, and the
stretch rows gate nothing: function_mismatch missed its 1% (section 4). The
logic and flow rows come from Icarus and the OpenROAD flow in the same run.
Rows marked typical are judged at tt alone, and the model rows print at
every corner. The whole-column benches light each pixel through its own
read, as in use. The datasheet's electrical tables (section 4 there) give
the same benches on the schematic too (`make schematic-run` on commit
83363cd, whose circuits and benches commit 3ab3700 leaves unchanged).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| power (uW, typical) | <= 24 | 11.35 | | | |
| ugb_flat_low (to the value at VDD/2) | >= 0.8 | 0.971 | 0.898 | 0.974 | 0.952 |
| ugb_flat_high | <= 1.2 | 1.039 | 1.081 | 1.045 | 1.011 |
| phase_margin (deg) | >= 55 | 79.8 | 86.1 | 81.7 | 72.4 |
| settle_rise (us) | <= 3 | 0.94 | 1.16 | 1.20 | 0.76 |
| settle_fall (us) | <= 3 | 0.96 | 1.24 | 1.20 | 1.25 |
| offset_spread (mV sigma, 30 samples, worst vcm, typical) | <= 3 | 1.54 | | | |
| cds_gain_low | >= 0.99 | 1.0049 | 1.0031 | 1.0030 | 1.0069 |
| cds_gain_high | <= 1.01 | 1.0066 | 1.0073 | 1.0063 | 1.0073 |
| function_typical (% gain error) | <= 1 | 0.67 | | | |
| function (% gain error) | <= 1 | 0.67 | 0.77 | 0.63 | 0.73 |
| model_agreement (mV, judged at tt) | <= 2 | 0.97 | 0.89 | 0.72 | 1.04 |
| logic_bench (failures, Icarus) | 0 | 0 | | | |
| logic_reset (unknown outputs, Icarus) | 0 | 0 | | | |
| flow_routed (router violations) | 0 | 0 | | | |
| flow_setup (ns, slow and fast Liberty, 5% derate) | >= 0 | 78.7 | | | |
| flow_hold (ns, slow and fast Liberty, 5% derate) | >= 0 | 0.172 | | | |
| power_low (uW, stretch) | <= 12 | 11.35 | | | |
| noise (uV rms, stretch, .noise estimate) | <= 500 | 221 | 201 | 228 | 256 |
| reset_level (V, project row) | >= 0.5 | 0.761 | 0.584 | 0.634 | 0.952 |
| reset_headroom (V, VDD above it, project row) | >= 0.15 | 0.375 | 0.433 | 0.387 | 0.307 |
| reset_slope (slope at reset over mid-swing, project row) | >= 0.8 | 0.994 | 0.996 | 0.994 | 0.992 |
| sat_margin_low (mV, project row) | >= 0 | 17.0 | 18.9 | 6.8 | 7.0 |
| sat_margin_high (mV, project row) | >= 0 | 21.0 | 25.3 | 5.0 | 2.8 |
| column_current (uA, project row) | >= 1.0 | 1.26 | 1.18 | 1.21 | 1.34 |
| column_slew (V/us, model's block run, project row) | >= 0.857 | 0.984 | 0.895 | 0.926 | 1.061 |
| function_mismatch (% worst of 30 samples, project stretch row) | <= 1 | | 1.26, missed | | |
| model_dynamics (mV, judged at tt, project row) | <= 2 | 0.84 | 1.60 | 1.24 | 2.37 |
| model_frames (mV, judged at tt, project row) | <= 2 | 0.73 | 0.68 | 0.81 | 0.77 |
| fpn_dark (mV sigma, 30 samples, project row) | <= 1 | 0.061 | | | |
| fpn_mid (mV sigma, 30 samples, project row) | <= 1 | 0.146 | | | |
| row_overlap (project row) | 0 | 0 | 0 | 0 | 0 |
| row_wrong_reset (project row) | 0 | 0 | 0 | 0 | 0 |
| row_release_margin (ns, project row) | >= 0 | 59.0 | 48.7 | 33.4 | 60.6 |
| standby_typical (nA, typical, project row) | <= 1 | 0.873 | | | |
| standby (nA, project row) | <= 20 | 0.87 | 0.28 | 2.81 | 11.40 |
| wake (us, project row) | <= 9 | 4.88 | 5.73 | 5.34 | 4.41 |
| first_row (mV, project row) | <= 1 | 0.388 | 0.198 | 0.562 | 0.060 |
| average_power (uW, model, typical, project row) | <= 0.2 | 0.135 | | | |

Keeping the light on through both samples, with the new row order and the
3 um sample PMOS, cost these margins against the run before it (README of
commit 4a0e36a, extracted), all of them read on benches whose light now
flows through the read: function 0.23 to 0.67% at tt, 0.17 to 0.77% at
ss_cold, 0.18 to 0.63% at ss_hot and 0.29 to 0.73% at ff_hot; cds_gain_high
1.0024 to 1.0066 at tt and up to 1.0073 at ss_cold and ff_hot; reset_level
0.825 to 0.761 V at tt and 0.648 to 0.584 V at ss_cold, because the
brightest row's reset sample now holds 10 ticks of its light; first_row
0.059 to 0.388 mV at tt and 0.135 to 0.562 mV at ss_hot (doc/failures.rst,
note 9.4); model_frames 0.29 to 0.73 mV at tt; row_release_margin 34.6 to
33.4 ns at ss_hot; fpn_dark 0.050 to 0.061 mV; power 11.31 to 11.35 uW at
tt; and the stretch row function_mismatch 0.58 to 1.26% at ss_cold, now
missed (section 4). model_dynamics fell from 1.18 to 0.84 mV at tt and
first_row at ss_cold from 0.384 to 0.198 mV.

The extracted offset and function_mismatch figures draw their samples
device by device on the drawn fingers, so they are other draws than the
schematic's and differ within the spread of a 30-sample sigma.

The model rows compare model/column.sv, with the parameters that the model
bench fits at that corner, against the transistor column: model_agreement on
the settled CDS output and model_dynamics on the signal hold 0.3, 0.6 and
1.0 us after each row's step, over the column bench's judged rows (section
5), and model_frames on every row's CDS output over the frame bench's two
frames. All three are judged at tt and printed at every corner. The project
row column_current holds the column line current at the reset level (pixel
bench) at the settling budget's 1 uA, and column_slew holds the column's
fall slew in the model's block run at 0.3 V in that budget's 0.35 us.

Other figures, not rows, schematic (`make schematic-run` on commit 83363cd)
then extracted (.ci/run of commit 3ab3700): the unity-gain frequency at
VDD/2 is 1.47 / 1.46, 1.38 / 1.37, 1.04 / 1.03 and 1.46 / 1.44 MHz at tt,
ss_cold, ss_hot and ff_hot, and the least loop gain 95 / 95, 97 / 97,
91 / 91 and 84 / 84 dB. The level shifter's pole lies 23.4 / 17.0,
27.0 / 19.5, 27.0 / 19.3 and 22.9 / 16.4 times above the unity-gain
frequency, the output pole 2.68 / 2.70, 3.00 / 3.02, 3.25 / 3.27 and
2.51 / 2.54 times, and the pole at the mirror gates 23.5 / 23.9,
26.9 / 27.3, 29.1 / 29.6 and 20.3 / 20.6 times. The buffer's own settling
(hold minus column within 1 mV of its final difference) is at most 1.27 /
1.23 us rising or falling, and the settling residue at 3 us at most 0.56 /
0.56 mV (ff_hot). The cds bench's column differences span 42 to 343 mV
over the four corners in both runs, with the light on through both
samples.
doc/plots/gm_ugb_vs_vcm.png shows the input gm and the unity-gain frequency
against common mode at tt (`make plots`, schematic).

The level shifter's pole and zero are compared with equations 3.10 and 3.11
of the reference thesis (Low-voltage rail-to-rail operational amplifier with
constant operation, section 3.4.2) by `python3 sizing/levelshift.py
RUN_FOLDER` on a loop run folder. `python3 sizing/headroom.py` evaluates the
plan's headroom inequalities with values from the gm/ID tables that `make
tables` builds from sg13_lv sweeps, and gives a level-shift window of 0.129
to 0.771 V at tt and 0.192 to 0.594 V at ss_cold, with the design's shift of
0.341 V and 0.408 V inside both.

The buffer's offset is broken down by device in doc/offset.rst (`make
offset-budget`, schematic operating points). The budget is 1.60 mV at tt and
at most 1.94 mV at any corner and common mode, against the plan's 2.2 mV.
The offset bench at three more seeds (`make offset-seeds`, schematic) gave
1.79, 1.23 and 1.27 mV, a least margin of 1.21 mV to the 3 mV row.

## 4. Open items

signoff/pending lists every row not met and every part not built, with its
reason, and CI prints it. It holds one row now: the stretch row
function_mismatch, missed at ss_cold (below). Plan targets not met, none of
them a row:

- The level shifter's pole lies 16.4 times above the unity-gain frequency at
  ff_hot and 17.0 times at tt on the extracted buffer, against the plan's 20.
  With each follower's n-well junction added (`make loop-well`,
  doc/loop_well.rst, extracted buffer plus the kit's junction figures) it
  falls to 13.8 and 14.4 times, and the phase margin to 72.1 and 79.1 deg.
  The standby's pb switch cost about one unity-gain frequency of it, because
  it lowers the shifter sources' current a little.
- standby_typical meets its 1 nA at tt with 13% to spare on the extracted
  buffer (0.87 nA) and 7% on the schematic (0.93 nA) after 20 us of
  standby. The current still falls as the internal nodes settle: the model's
  block run reads 0.76 nA after 60 us. Most of it is gate current into the
  nodes held at VDD and the subthreshold current of the long PMOS whose
  gates are pulled up (doc/standby_budget.rst).
- A pixel held in reset draws current through its follower's gate from the
  pixels' supply, which the standby rows leave out and the average power
  counts (120 pixels, 0.039 uW of the 0.135 uW). The current falls through
  standby, and the model takes it from its own block run after 60 us of
  standby (0.27 nA at tt), below the frame bench's figure after 20 us.
- model_dynamics is printed above 2 mV at ff_hot (2.37 mV), and
  model_agreement reads 1.04 mV there. Both are judged at tt alone, where
  they read 0.84 and 0.97 mV.
- The stretch row function_mismatch reads 1.26% at ss_cold (sample 6 of
  30) against its 1%, where it read 0.58% with the light off through the
  read. With the light on, each hold lags the falling column by 115 to
  175 ns, longer at the reset sample's level, and the sample's offset moves
  across the input pair's hand-over on top of that (0.77% without
  mismatch). Three sample switches were tried (doc/failures.rst, note
  9.2): the 1 um PMOS (1.0105 to 1.0110 of CDS gain at ss_cold), both
  devices at 2 um (worse at tt) and the 3 um PMOS kept now. A 6 um PMOS
  gave a function gain error of 1.33% at ff_hot (column bench, development
  run), from its injection. A row that gates nothing, it stays printed as
  missed and stands in signoff/pending.
- Row 0's first read after standby lies up to 0.56 mV above its next read
  (ss_hot), because the lead-in's shutter releases it while the buffer's
  output is still slewing up from ground (doc/failures.rst, notes 8.10 and
  9.4). With the buffer kept awake the same bench gives 0.064 mV at tt.
- The CDS output is held for 2 us, from shr falling at tick 50 to the next
  row's tick 0.
- The two-pixel benches cannot show how a row's dark level depends on the
  other rows of an array beyond its neighbour. The shutter releases each
  row alone at the reset level, so none is expected, but no bench with
  more pixels has been run. Beside its neighbour, a dark pixel read after a
  row lit to 316 mV reads 0.18 to 0.20 mV more than after a dark row at tt
  and 0.02 to 0.08 mV more at ss_cold (copies of the frame bench with one
  pixel lit and the other dark, development runs with the sample PMOS still
  1 um wide, which does not touch the pixels).
- The output pole is 2.48 to 2.50 times the unity-gain frequency at ff_hot
  against 3 (two attempts, and more output gm would cost the 12 uW stretch
  row or the bandwidth at ss_hot).
- The column current at the reset level is 1.18 to 1.34 uA over the corners
  (pixel bench), above the plan's 1 uA, which the project row column_current
  holds as a floor. Longer column-source units brought it from 1.32 to
  1.26 uA at tt (doc/failures.rst, note 7.7).
- The cds bench takes longer than its aim, about 32 minutes a corner on the
  extracted buffer in .ci/run (section 5).
- In a 12-sample mismatch run of the loop bench at ff_hot, two samples put the
  output-side fold cascode xmc2 up to 1.8 mV into triode at 0.15 V, while
  the unity-gain ratios, phase margin and loop gain hold in every sample
  (doc/loop_mismatch.rst).
- The model's CDS transfer lies within 1% of a line over the rated 300 mV
  swing but not over the whole range down to a 0.15 V column, where the
  photodiode's junction capacitance bends it (doc/model_transfer.rst).
- model_dynamics judges only falling steps, because the column bench's light
  only rises. A copy with a falling light step gave 0.95 mV on the rising
  step and 3.05 mV on a 600 pA fall (doc/failures.rst, note 7.11).

The pixel reads on its follower at both samples: the select is a PMOS in the
follower's drain, so the column's slope against the photodiode at the reset
level is within 1% of its slope in mid-swing, and CDS cancels the follower's
threshold (30-sample spread near 0.15 mV, fpn bench). The row lines reach the
pixels and sample switches through level shifters onto VDD, and the crossings
with the logic supply 0.24 V above or below VDD meet every row
(doc/crossings.rst, with the buffer extracted at the locked corners and the
light on through the read).

## 5. Verification

The project's sign-off is `signoff`, a tool that the project needs and does
not contain. It judges each figure against the locked limits in
signoff/readout.limits.toml and signoff/rrbuf.limits.toml, which
signoff/readout.toml and signoff/rrbuf.toml include. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending. signoff/rrbuf.toml judges
the drawn buffer alone: DRC with the kit's whole deck, LVS, extraction, and
the power, bandwidth, phase margin and settling rows on the extracted
netlist. signoff/readout.toml gives the buffer its layout, so every one of
its rows runs on the extracted buffer too. In .ci/run in a fresh clone of
commit 3ab3700, with an empty HOME, every row of signoff/readout.toml
passed, all five planted faults failed their rows as they must, and both
configurations ended SIGNOFF PASS (section 3 gives the stretch row that it
printed unmet). The --release runs of both were made
earlier, in a clean clone of the commit that added the datasheet, and have
not been repeated since the pixel's select moved into the follower's drain.

Set-up and use, from the project's root:

| Command | What it does |
|---|---|
| `make` | builds the sequencer and the buffer's layout and simulates the whole column at typical, printing its figures (no mismatch samples) |
| `make test` | the project's own tests (pytest) and `signoff run` on each configuration in signoff/ |
| `make layout` | build/gds/rrbuf.gds from layout/rrbuf.py |
| `make layout-plot` | doc/plots/rrbuf_layout.png from the built GDS |
| `make tables` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at four corners, L from 0.13 to 8 um (sizing/tables/, not committed) |
| `make plots` | the loop bench at tt and doc/plots/gm_ugb_vs_vcm.png |
| `make offset-seeds` | the offset bench at tt at seeds 2, 3 and 4, outside CI |
| `make offset-budget` | doc/offset.rst, the offset budget by device at four corners and the seed runs |
| `make loop-mismatch` | the loop bench at ff_hot with 12 mismatch samples and doc/loop_mismatch.rst, outside CI |
| `make crossings` | the shortest benches at the supply crossings, split logic and analog supplies included, and at the passives crossings of corners/crossings.toml, and doc/crossings.rst, outside CI |
| `make loop-well` | the loop bench at tt and ff_hot with the level shifter's n-well junctions added to the extracted buffer, and doc/loop_well.rst, outside CI |
| `make model-params` | the model bench at tt, and model/params_tt.txt from its fitted parameters, which the sequencer's bench reads |
| `make model-transfer` | the model bench at tt, then the model's CDS transfer over the whole swing, doc/model_transfer.rst and doc/plots/cds_transfer.png |
| `make model-fault` | the column-source fault planted in a copy of the project, and the model bench at tt on it, outside CI |
| `make schematic-run` | the datasheet's benches on the schematic at every corner, in build/schematic |
| `make datasheet` | the datasheet's curves and tables from build/signoff/readout (a whole `signoff run signoff/readout.toml`) and build/schematic |

The tools are ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
OpenROAD-flow-scripts under $FLOW_HOME, KLayout's Python module in
$PYTHON_EXE, Python 3 with NumPy, matplotlib and pytest, and the IHP SG13G2
kit under $PDK_ROOT. .ci/run installs the Python packages, builds the gm/ID
tables, the buffer's GDS and the sequencer from source, prints
signoff/pending and runs `make test`.

Every bench starts from a supply ramp. The whole-column benches (power, cds,
column) run the co-simulated sequencer, discard each pixel's first read and
print no figure with fewer rows than stated. The loop bench is a command
(benches/loop_run.py) that finds the buffer's devices in the netlist that is
simulated, by type and terminals, and fills their names into the probes of
benches/loop.sp, because an extracted netlist renumbers devices and splits
fingers. Each Python measurement in benches/post/ has tests in tests/ with
known answers, worst picks in both orders, and missing or garbled inputs
that must fail. tests/test_cells.py fails on any device under the kit's least
width or length for its type, read from the kit's PCell parameters.

The fpn bench (benches/fpn.sp) reads a pixel after 3 us of light (near
150 mV of CDS) and a dark pixel, one row each, with the row lines from
sources through kit buffers and the row drivers, and signoff runs it with 30
mismatch samples at tt, where the rows fpn_dark and fpn_mid judge the spread
of the CDS output. As in the column, each pixel leaves its first reset while
selected and one pixel is always read. The seqcheck bench runs the
co-simulated sequencer, decoder and row drivers alone, and its overlap,
wrong-reset and release-margin figures are rows at every corner.

The frame bench (benches/frame.sp, measured by benches/post/frame.py) runs
the co-simulated sequencer, built with four rows a frame, and the project's
decoder over the two-pixel column: a frame, 20 us of standby and a second
frame. One pixel is dark and the other lit by a steady photocurrent in the
first frame, and the lights swap in standby. The pixels, the row drivers and
the shared bias generator's core draw from supplies of their own, and the
column's share of each reference is a PMOS mirror copy cut by a thick-oxide
switch. standby_na is the column's supply current over the microsecond that
ends 0.1 us before stby falls, and pixel_standby_na the pixels' supply
current there over two. wake_us is the last time after stby falls at which
the output lies more than 1 mV from the last row's output at the same tick
of the row, the row that the lead-in addresses, or, while the lead-in still
holds its pixel in reset, from its own level just before tick 31; it is
judged over the lead-in, and neither row is judged within 100 ns of a sample
edge. first_row_mv is the worst difference, over both frames and both
pixels, dark and lit, between a pixel's first read after standby and its
second read of the same frame.

Six planted faults are run by signoff in a copy of the project:
tests/faults/sample_pmos_phase.patch takes the sample switch's PMOS gate from
the wrong phase and must fail function_typical,
tests/faults/row_counter_unreset.patch leaves the row output out of the
sequencer's reset and must fail logic_reset,
tests/faults/colsource_one_finger.patch leaves the column source one of its
four output fingers and must fail column_current (pixel bench), and
tests/faults/model_slow_settling.patch makes the model settle three times
more slowly and must fail model_dynamics,
tests/faults/standby_c2_free.patch leaves c2 free in standby, in the
schematic and the layout alike, and must fail standby_typical, and
tests/faults/rrbuf_mim_plates.patch swaps the Miller capacitor's plate
connections in the layout script and must fail LVS. The column-source fault
also moves the model. In `make model-fault` (the model bench at tt, buffer
extracted) the column's fall slew went from 1.004 to 0.267 V/us and its time
constant from 43 to 118 ns, so column_slew fails too, while the model,
refitted on the faulty column, still agreed with it within 0.70 mV.

The model bench (benches/model_run.py) is one command. It simulates the
short decks in benches/model/ through the run's own header and netlist (the
pixel's transfer, integration and column settling, and the buffer's steps,
levels and sample switch), fits the model's parameters with
benches/post/model_fit.py, runs model/column.sv in Icarus over the column
bench's rows, simulates the transistor column over the same rows, and prints
cds_diff_mv with every parameter as a figure. It also prints dyn_diff_mv,
the worst difference of the signal hold between model and transistors 0.3,
0.6 and 1.0 us after each judged row's step, from the same two runs, and
frame_diff_mv, the worst difference of every row's CDS output between
model/frames_tb.sv and the transistors over the frame bench's two frames,
first reads after standby included. The
first judged row is left out of that figure, because its hold still carries
a first read, whose photodiode starts at its power-up level in the
transistors. The model's buffer has a first stage that saturates as its input pair's
tanh, whose slew follows a tail current that grows with common mode while
its small-signal gain stays flat, with a lag of its own,
a Miller node, an output stage with its own current law and the Miller
capacitor's current, and the sample switches' conductance charging the 2 pF
holds, each fitted in the buffer's block run, whose rows rest for the
column's 7 us. The model also sleeps and wakes with stby and gives the
average power over whole frames (doc/datasheet.rst, section 8). It shares no results with
other benches and writes no cache. tests/test_model.py checks the model's
integration, dark discharge, follower, buffer levels, injection, time
constant and slew against their closed forms, and that a missing or garbled
parameter file stops it. The sequencer's bench
(tb/sequencer_tb.sv) runs the sequencer with the model and
model/params_tt.txt over whole frames with standby between them: frames
back to back, starts in the lead-in and in a row, reset and en in standby
and in a row, en changing 10 ps before and after a clock edge, and ROWS of
1, 4, 120 and 255. It checks every clock that the outputs follow the frame
and tick counters, so that no enable or start splits a row. It checks the tick
of every edge of sel, pix_rst_n, shs, shr and hold, the row addressed at every
tick, the shutter's included, that the samples and the read row's reset
never overlap, and each row's CDS output against the light it was given,
first reads after standby included, and prints failures, which the
logic_bench row reads. tests/test_logic.py plants a signal sample one tick
early, counters that read en past its synchroniser, a lead-in that never
pulls its pixel reset low and read rows that skip the shutter in copies of
the sequencer, and doubled light in a copy of the model, and the bench must
count failures for each.

The sequencer's reset test (tb/sequencer_reset_tb.sv, run by
tb/run_logic.sh) holds rst_n low with en unknown, then runs three rows and
asserts the reset again between clock edges, and counts every sampled clock
where an output is x or z. flow/run.sh takes the sequencer through the kit's
stock OpenROAD flow (121 cells after synthesis, 24 flip-flops, in a flow
run of `signoff sim signoff/readout.toml flow` during the synchroniser's
change) and times the
final database at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, one at a time, with a 5% derate and the extracted wiring scaled by
11% towards each corner. The rppd resistor was checked to show its thermal
noise in .noise (a 10.4 kohm rppd gave 13.1 nV/rtHz, from a one-off ngspice
deck that is not kept).

Run times, each from one run on this 8-core machine:

| Run | Time |
|---|---|
| cds bench, 102 rows (714 us), one corner, schematic | 471 to 487 s of CPU time (tt 485, ss_cold 479, ss_hot 471, ff_hot 487) |
| cds bench, one corner, the buffer extracted | 1130 to 1164 s of wall time, the four corners side by side (20:13:37 to 20:33:01 by the run folders' file times in the .ci/run below) |
| model bench, one corner, the buffer extracted | 172 to 186 s of wall time, beside the cds corners in the same .ci/run, by its run folders' file times |
| .ci/run in a fresh clone, empty HOME | 1659 s of wall time from start to verdict before standby was added (readout rows 1320 s, readout faults 179 s, rrbuf rows 100 s); about 1780 s to the readout verdict of commit 2b6c5b5 (readout rows 1435 s, readout faults 232 s), before the rrbuf rows, so over the 30 minutes by about 100 s once those are added; readout rows 2976 s and readout faults 685 s for commit ce08da2, which added the shutter, with `make schematic-run` sharing the machine for the first 20 minutes |
| cds bench, one corner, the buffer extracted, with the shutter | about 2160 s of CPU time at tt, alone on four busy cores (`signoff sim signoff/readout.toml cds --corner tt`) |
| .ci/run of commit a14e796, light through the read, empty HOME | 3259 s of wall time (readout rows 2414 s, readout faults 454 s); the cds corners 1900 to 1949 s and the model bench 487 to 553 s a corner, side by side, by the run folders' file times |
| .ci/run of commit 3ab3700, the same circuits and benches, empty HOME | 4186 s of wall time (readout rows 3212 s, readout faults 661 s); the cds corners 2513 to 2706 s and the model bench 677 to 709 s a corner, side by side, by the run folders' file times; the cds bench's time-out is 60 minutes a corner |

The schematic cds times are the user time of `signoff sim
signoff/readout.toml cds --corner C` under /usr/bin/time, the four corners
run side by side, measured before the bench's light profile was last widened
(the number of rows and time points per row did not change). The .ci/run
time is that of the commit that moved the select into the follower's drain
and judged the model on its settling. A one-corner model bench run at niced
priority shared the machine with it for its last 17 minutes. The cds bench misses its aim of 5 CPU minutes a corner, and on
the extracted buffer it is the longest part of CI. Each clock edge restarts
ngspice's time step, about 28 time points a clock period, on about 125 PSP
devices.
