.. ==============================================================================
.. datasheet.rst   column readout datasheet
.. ==============================================================================

enkindle-readout column readout
===============================

enkindle-readout is the column readout of an always-on vision chip on IHP
SG13G2. A 3T pixel drives a 1 pF column line against an NMOS current source,
a rail-to-rail unity-gain buffer copies the column onto two sample switches,
and correlated double sampling gives the difference of the held reset and
signal levels. The buffer's input stage is the dual n-channel constant-gm
stage, so its bandwidth and the column's settling stay alike from the reset
level down to black. A sequencer in synthesisable SystemVerilog runs the row
select, the pixel reset and both samples from a 10 MHz clock.

Every figure below names the run that made it and says whether it comes
from the schematic, from the buffer as extracted from its layout, or from
the model. Tables and curves marked extracted come from one whole
`signoff run signoff/readout.toml`, in which the buffer is the netlist
extracted from build/gds/rrbuf.gds and the pixel, column source and sample
switches are schematics with junction areas.

1. Features
-----------

The figures in this list are the worst over the four corners with the buffer
extracted, from `signoff run signoff/readout.toml` in .ci/run of commit
3ab3700, except the crossings', which come from the run that
doc/crossings.rst names (section 2 there), and the layout's, which comes from `signoff run
signoff/rrbuf.toml`.

- Input stage of two identical NMOS pairs, one behind a PMOS source-follower
  level shifter, with a current-sensing switch that hands the tail current
  to the direct pair as the common mode rises
- Unity-gain frequency within 20% of its value at VDD/2 from 0.15 V to
  VDD - 0.15 V at every corner
- Phase margin of 72 deg or more with 2 pF on the output
- A 0.3 V column step settles on the hold capacitor to 1 mV within 1.25 us
- CDS gain within 0.74% of unity for column differences of 42 to 343 mV,
  with the photocurrent on through both samples of the read
- Pixel read on its follower at both samples: the column's slope at the
  reset level is within 0.8% of its mid-swing slope, and the CDS output
  spreads by 0.15 mV sigma near 150 mV over 30 mismatch samples at tt
- Every row line driven from VDD through a level shifter, and every row met
  with the logic supply at 1.08 V under VDD at 1.32 V and the reverse, at
  ff_hot and ss_cold (doc/crossings.rst, with the light on through the
  read)
- 11.35 uW a column while it reads at 1.2 V and 27 C, under the stretch
  target of 12 uW
- Frames of 1 to 255 rows on a start pulse, every row released by a shutter
  one row before its read and exposed for 64 ticks, with its reset sample
  10 ticks after its release
- Standby between frames at 0.87 nA a column at tt and 11.4 nA at ff_hot,
  the pixels left out, each pixel held in reset drawing a further 0.42 nA
  at tt and 3.0 nA at ff_hot from the pixels' supply (frame bench, after
  20 us of standby)
- A wake of 5.73 us or less, and each pixel's first read after standby
  within 0.56 mV of its next read at the same light, dark and lit, on the
  two-pixel column (frame bench)
- 0.135 uW a column on average at 120 rows and 10 frames a second (model
  bench at tt)
- Buffer drawn in 173.3 by 141.5 um, DRC clean with the kit's whole deck
  and LVS matched
- Real-number SystemVerilog model whose parameters come from block runs at
  each corner, within 0.97 mV of the transistor column's CDS, 0.84 mV of
  its signal hold while settling and 0.73 mV of every row's CDS through two
  frames with standby between them, at typical

2. Block diagram and pins
-------------------------

The column is drawn below with the two pixels of the bench. The pixels,
column source, buffer and sample switches are SPICE subcircuits in cells/,
and the sequencer is rtl/sequencer.sv.

.. code-block:: text

    photodiode  +--------+   col   +-----------+  buf  +----------+  hold_sig
    (bench) --->| pixel3t|---+---->|  rrbuf    |--+--->| sample   |---||--- CDS out =
                +--------+   |     | follower  |  |    +----------+        hold_rst - hold_sig
                         1 pF line +-----------+  +--->| sample   |---||---
                             |                         +----------+  hold_rst
                       +-----------+        sel_n, pix_rst_n, shs, shr
                       | colsource |        <------ sequencer through level shifters
                       +-----------+                on the analog supply

The table below lists the ports of the column (cells/column.spice).

============ ========= =============================================================
Pin          Direction Function
============ ========= =============================================================
pd0, pd1     analog    photodiode nodes of the two bench pixels
sel0_n,      input     row select of each pixel, active low, analog supply levels
sel1_n
prst0_n,     input     hard reset of each pixel's photodiode to VDD, active low,
prst1_n                analog supply levels
shs          input     signal sample switch, tracking while high, analog supply
                       levels
shr          input     reset sample switch, tracking while high, analog supply
                       levels
ibias_col    input     column source reference, 250 nA into the pin
ibias_buf    input     buffer reference, 200 nA into the pin
col          analog    column line, 1 pF
buf          output    buffer output
hold_sig     output    held signal level, 2 pF cap_cmim
hold_rst     output    held reset level, 2 pF cap_cmim
stby         input     standby of the buffer and the column source, high cuts
                       every branch, analog supply levels
vdd, vss     supply    analog supply and ground
============ ========= =============================================================

The table below lists the ports of the buffer (cells/rrbuf.spice and its
layout), which is used as a follower with out tied to inn.

====== ========= ============================================
Pin    Direction Function
====== ========= ============================================
inp    input     non-inverting input, the column line
inn    input     inverting input
out    output    output, 2 pF of hold capacitor when sampling
ibias  input     reference current, 200 nA into the pin
stby   input     standby, high cuts every branch, c2 to VDD and out to ground
vdd    supply    analog supply
vss    supply    ground
====== ========= ============================================

The table below lists the ports of the sequencer (rtl/sequencer.sv), whose
parameter ROWS sets the rows of a frame (1 to 255, 120 by default).

========= ========= ==========================================================
Pin       Direction Function
========= ========= ==========================================================
clk       input     10 MHz clock
rst_n     input     reset, asserted at once, released through two flip-flops
en        input     enables frames while high, through two flip-flops, standby while low
start     input     a rising edge begins a frame, through two flip-flops
sel       output    column driven, high from the lead-in to the frame's last row
pix_rst_n output    pixel reset of the addressed row, active low, held low in reset and standby
shs       output    signal sample
shr       output    reset sample
stby      output    high in reset and between frames
row[7:0]  output    addressed row: the read row, advanced at tick 0 of each row, and the
                    next row (0 after the last) from tick 32 to tick 36, its shutter
hold      output    every row but the addressed one held in reset, ticks 1 to 35, and in
                    reset and standby
========= ========= ==========================================================

3. Operating conditions
-----------------------

The column is specified over the conditions below. The four corners of the
sign-off are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C)
and ff_hot (1.32 V, 85 C), with passives slow at the slow corners and fast
at the fast one.

================================== ========== ========== ========== =====
Parameter                          Min        Typ        Max        Unit
================================== ========== ========== ========== =====
Analog supply VDD                  1.08       1.2        1.32       V
Logic supply                       1.08       1.2        1.32       V
Temperature                        0          27         85         C
Buffer input common mode           0.15                  VDD - 0.15 V
Column source reference                       250                   nA
Buffer reference                              200                   nA
Sequencer clock                               10                    MHz
Row time                                      7                     us
Column line capacitance                       1                     pF
Hold capacitors, each                         2                     pF
================================== ========== ========== ========== =====

4. Electrical characteristics
-----------------------------

The tables in this section are written by doc/characteristics.py from the
figures that each bench printed in its run folder (`make datasheet`). The
first comes from the run with the buffer extracted (`signoff run
signoff/readout.toml` in .ci/run of commit 3ab3700), the second from the
same benches on the schematic (`make schematic-run` on commit 83363cd,
whose circuits and benches commit 3ab3700 leaves unchanged). Both light
each pixel through its own read.

.. include:: characteristics.rst

5. Timing of rows and frames
----------------------------

One row takes 70 clock periods (7 us at 10 MHz). The table below gives the
tick of each edge, counted from the start of the row. shs and shr are never
high together, and the addressed row's reset never overlaps a sample. The
sequencer's bench (tb/sequencer_tb.sv) checks each edge at its tick over
several rows, and en changing 10 ps before and after a clock edge. An
enable takes effect two clocks after it is seen, through its synchroniser.

==== ==========================================================
Tick Event
==== ==========================================================
0    row advances to the read row, shs rises
1    hold rises, every other row held in reset
30   shs falls, signal sampled 3 us after the column step
31   pix_rst_n falls, hard reset of the read row's photodiode
32   row addresses the next row, the shutter, held in reset
36   pix_rst_n rises, the next row's pixel is released over about
     50 ns, and hold falls
37   row addresses the read row again
38   pix_rst_n falls, the read row's photodiode reset again
40   pix_rst_n rises, the read row's pixel is released
41   shr rises
50   shr falls, reset sampled 1 us after the read row's release
==== ==========================================================

The pixel read at a row therefore gives its signal at tick 30 and, after
its reset, its reset level at tick 50, and the CDS output of that row is
hold_rst minus hold_sig, valid from tick 50 until shs rises at the next
row's tick 0 (2 us). The reset line's slow release lets the reset switch's
channel charge drain to VDD, which keeps the photodiode's kick at ff_hot
near 39 mV instead of 95 mV (pixel bench, schematic). shr rises one tick
after the read row's release.

The row decoder beside the array selects the row that row addresses while
sel is high. The addressed row's pixel follows pix_rst_n, every other row's
pixel is held in reset while hold is high and left released while it is
low, and every row's pixel is held in reset while sel is low. The read
row's reset at tick 31 brings the column to the reset level, and each
row's shutter then finds the next row's pixel held at VDD, selects it
alone, releases it at tick 36 and deselects it one tick later. The read
row's pixel, free for the two ticks after hold falls, is reset again and
released at tick 40. Both releases of a row start from the reset level
with the pixel selected alone, so neither depends on the light of another
row. A pixel integrates from its shutter's release at tick 36 of the row
before its read to its signal sample at tick 30, 64 ticks in every row of
every frame, and its reset sample takes the light of the 10 ticks from its
release at tick 40 to tick 50, so the CDS output holds the light of 54
ticks. The address changes only while the two rows concerned are both held
in reset or both free, so no decoder glitch reaches a released pixel.

Rows come in frames. A start pulse, through its own two-flop synchroniser,
begins a frame of ROWS rows (a parameter of 1 to 255, 120 by default) when
en is high, and the sequencer returns to standby after the last row. The
modes are given in the table below.

========== ==== ==== ========== ============================================
Mode       stby sel  pix_rst_n  Column
========== ==== ==== ========== ============================================
reset      1    0    0          asleep, every pixel held in reset
standby    1    0    0          asleep, every pixel held in reset
lead-in    0    1    0, pulse   waking onto the last row's pixel held in reset
row        0    1    two pulses reading, as in the row table above
========== ==== ==== ========== ============================================

stby falls on the clock after a start is seen, and the lead-in row begins.
It is a row of the last row's number that closes neither sample, and it
holds every pixel in reset until its shutter, so the column and the buffer
wake onto a still level. Its shutter releases row 0 at tick 36, as every
row's shutter releases the next row, so the first row's pixel integrates
exactly as long as in any other row. Row 0 begins 70 clocks after stby falls, and
its signal is sampled 10 us after it. After the last row's tick
69, stby rises on the same clock as sel and pix_rst_n fall.

A start during a frame is kept, and the next frame follows the last row at
once with its own lead-in and no standby. A second start while one is kept
counts as the same one. en low and rst_n low both end a frame at once and
clear a kept start. A start while en is low is ignored, and a start held
high through the reset counts once it is released.

In standby every branch of the buffer and of the column source is cut. Each
branch whose only off device would be an lv NMOS passes a thick-oxide
switch, every other path passes a long lv PMOS at zero VSG, and every device
that is on in standby is thick oxide. The buffer pulls c2 to VDD at once and
its output to ground over a few hundred ns after it, so the output PMOS is
off before its drain falls. The column source pulls its mirror gate and the
column to ground, and the bias references of the benches stop through a
thick-oxide switch, as a shared generator's would.

6. Typical curves
-----------------

The curves below are made by the scripts beside them in doc/plots/ from the
run folders of `signoff run signoff/readout.toml` (buffer extracted) in
.ci/run of commit 3ab3700, except
where a caption says otherwise. Each plot's title names its run.

.. figure:: plots/loop_corners.png

   Input gm and unity-gain frequency against common mode at every corner
   (loop bench).

.. figure:: plots/loop_gain.png

   Loop gain and phase with 2 pF at 0.15 V, VDD/2 and VDD - 0.15 V of common
   mode at tt (loop bench).

.. figure:: plots/settle.png

   Settling of a 0.3 V step on the hold capacitor, rising and falling, at tt
   (settle bench).

.. figure:: plots/cds_gain.png

   CDS gain against the column difference, every row at every corner (cds
   bench).

.. figure:: plots/offset_histogram.png

   Follower offset at each common mode, mismatch samples at tt (offset
   bench).

.. figure:: plots/noise_density.png

   Output noise density at the signal hold node at every corner (noise
   bench, .noise estimate, reset kT/C excluded).

.. figure:: plots/average_power.png

   Average supply power of one column against frame rate at 120 rows, from
   the column model with the block runs' currents (model bench at tt,
   buffer extracted, doc/plots/plot_average_power.py).

.. figure:: plots/cds_transfer.png

   CDS output against photocurrent over the whole swing, from the column
   model with the tt parameters of the same run (doc/model_transfer.py).

Over the rated 300 mV swing the model's transfer lies within 0.62% of that
span of its own best-fit line. Over the whole range down to a 0.15 V column
the line's gain is 70.6 mV/fC and the worst deviation 1.23% of the span, at
dark, where the photodiode's junction capacitance is smallest (section 8).
Each photocurrent is held for two rows there and read in the second, whose
CDS output holds the charge of 5.4 us of it.
doc/model_transfer.rst holds the table of the transfer, row by row.

7. Layout and area
------------------

The buffer is the drawn block. layout/rrbuf.py places the kit's PCells and
draws straight wires on fixed tracks, and `make layout` writes
build/gds/rrbuf.gds. The cell measures 173.3 by 141.5 um, 24,532 um²
(rrbuf.area_um2 of `signoff run signoff/rrbuf.toml`), with zero DRC errors
against the kit's whole deck and an LVS match in the same run. The input
pairs are common-centroid in one row with dummies outside, the bias and tail
mirrors are interleaved unit fingers, the cascode mirror xmn1/xmn2 is two
single fingers side by side between dummies, and each level-shifter follower
has its own n-well with its body on its source. The thick-oxide standby
devices sit at the row ends, outside the dummies.

.. figure:: plots/rrbuf_layout.png

   The drawn buffer (doc/plots/plot_layout.py from build/gds/rrbuf.gds).

8. Column model
---------------

model/column.sv is a real-number model of the column for simulation. It
takes the sequencer's sel, pix_rst_n, hold, shs, shr and stby, the
addressed row's pixel and each pixel's photocurrent, and gives both held
levels and their difference. Its decoder is the bench column's of section 5. It steps
every 1 ns by the equations below, in which d = pd_reset_v - pd is the
photodiode's drop below its reset level.

==================== ==============================================================
Part                 Equation
==================== ==============================================================
photodiode           C(d) dpd/dt = -(i_light + i_dark + i_dark_slope d),
                     C(d) = c_pd + c_pd_slope d, pd = pd_reset_v while reset
source follower      column target = col_line_v - sf_gain d - sf_curve d² / 2
column line          the column source sinks S = col_slew (1 + col_slew_slope
                     (col - col_slew_level)) against the follower's
                     S exp((target - col) / (S col_tau)), solved over each step
first stage          rate' = (r(e) - rate) / buf_lag with e = buf_offset +
                     buf_gain col - out and r(e) = L k tanh(e / (L k buf_tau)),
                     L = buf_slew_rise or buf_slew_fall, k = 1 + buf_slew_slope
                     (v - col_line_v) at the higher of input and output, so
                     the slew follows the tail current and the small-signal
                     gain e / buf_tau does not
Miller node          dm/dt = rate, drive = m + buf_zero rate
output node          out_sink (exp((drive - out) / out_slope) - 1 - out_conductance
                     (out - col_line_v)) - Cc rate = g (out - hold) for the
                     closed sample branches, Cc the 1.45 pF Miller capacitor
sample and hold      each closed branch charges its 2 pF hold through
                     g = exp(sw_log0 + sw_log1 v + sw_log2 v² + sw_log3 v³), and the
                     hold steps by inj_offset + inj_slope hold when its switch opens
CDS                  cds = hold_rst - hold_sig
==================== ==============================================================

In standby (stby high) the model's column has no pixel selected, its
buffer output is at ground and its supply is the standby current. After
stby falls the output stays at ground until wake_start and then rises in a
line to the level it follows, which it reaches at wake_time, and the
equations above take over from there. The model also gives the average
supply power of one column over whole frames of R rows at a frame rate f,
with the lead-in row, a row time T of 7 us and the bench's supply VDD::

    P = VDD (I_active (R + 1) T f + (I_standby + R I_pixel,standby) (1 - (R + 1) T f))

in which I_active is the column's supply current while it reads (the
pixel's included) and I_pixel,standby the current of one pixel held in
reset. The model bench prints it as model.average_uw at 120 rows and 10
frames a second.

The parameters come from the model bench, a command bench
(benches/model_run.py) that simulates short decks through the run's own
netlist at each corner. The pixel deck sweeps a driven photodiode down and
up through its whole range for the follower's transfer and steps it for the
column's time constant and slew, and takes a second pixel through the
column's cycle of two rows with seven levels of light for the photodiode's
capacitance and dark discharge. The buffer deck steps the follower for its
slews, holds it at five levels for its gain, offset and the sample switch's
injection, ramps a hold slowly through the switch for its conductance, and
runs column-like rows from a second pixel, with the column's 7 us rows and
3 us signal samples, for the first stage, the Miller node and the output
stage, fitted by Levenberg-Marquardt on each row's whole output and hold.
The column's time constant comes from the read photodiode's settling after
each reselection, where it floats as it does in the column. The standby deck reads
three rows of one pixel, stands by for 60 us and wakes, for the supply
currents awake and in standby and the wake times, the pixel's after 60 us
of standby. The bench then runs the model in Icarus and the transistor
column in ngspice over the column bench's rows, and prints the worst
difference of the settled CDS output (model.cds_diff_mv) and of the signal
hold 0.3, 0.6 and 1.0 us after each judged row's step (model.dyn_diff_mv)
beside every parameter. It runs both over the frame bench's two frames as
well, and prints the worst difference of every row's CDS output there,
first reads after standby included (model.frame_diff_mv).

The table below gives the parameters by corner.

.. include:: model_parameters.rst

The model agrees with the transistor column within the figures of the
model rows in the README's results table (each at most 2 mV at tt). The first judged row is
left out of dyn_diff_mv, because its hold still carries a first read, whose
photodiode starts at its power-up level in the transistors and at
pd_reset_v in the model.

The pixel reads on its follower at both samples, because the select is a
PMOS in the follower's drain. The model's follower is therefore one curve
over the whole swing, and its CDS transfer (doc/model_transfer.rst) lies
within 1% of a line over the rated 300 mV swing. Beyond it, down to a
0.15 V column, the photodiode's junction capacitance, which grows as it
discharges (c_pd_slope), bends the transfer. Deselecting a pixel lowers its
photodiode through the follower's gate capacitance, and reselecting it
gives that back, so the model leaves it out.

9. Sign-off status
------------------

`signoff run signoff/rrbuf.toml` judges the drawn buffer alone (DRC, LVS,
extraction, power, unity-gain flatness, phase margin and settling on the
extracted netlist at every corner) and ends SIGNOFF PASS.
`signoff run signoff/readout.toml` judges every row of the specification and
the project's own rows with the buffer extracted, the sequencer's bench,
reset test and flow, and its five planted faults. In .ci/run of commit
3ab3700, which keeps the light on through both samples, every row passed
and every planted fault failed its row, and both configurations ended
SIGNOFF PASS. Of the stretch rows, which gate nothing, function_mismatch
read 1.26% at ss_cold against its 1%. The README gives every row's
figure at every corner with the buffer extracted.

signoff/pending, which CI prints, holds the stretch row function_mismatch
with its reason. The plan targets below are not rows and are not met.

- The level shifter's pole lies 16.4 times above the unity-gain frequency at
  ff_hot on the extracted buffer, against the plan's 20, and 13.8 times with
  the followers' n-well junctions added (doc/loop_well.rst).
- The output pole lies 2.50 times above it at ff_hot, against 3.
- The whole-column cds bench takes about 32 minutes a corner on the
  extracted buffer in .ci/run, against an aim of 5 CPU minutes.
- The column current at the reset level is 1.18 to 1.34 uA, above the
  plan's 1 uA.
