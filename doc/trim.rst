Slicer offset trim
==================

Each of the four slicers has a 5-bit capacitor trim (slicer_trim). At
bring-up the logic holds the data lane's SST at ``mid``, so the front end sees
a zero-differential line at its running common mode, and
``rtl/offset_calibration.sv`` searches the trims in the order de, do, ee, eo.
Every slicer waits at code 10000 from the start of the search, and a searched
slicer keeps its final code. The bits are set MSB first, and a trial bit is
kept when the slicer decides 1 in a vote of 64 decisions. A higher code raises
the threshold, and a slicer decides 1 at zero input while its threshold lies
below zero, so the search alone truncates: it ends at the highest code c whose
threshold lies below zero, up to one step below it.

A rounding step follows. The ones density of the check vote at c, ones(c) of
64 decisions, is kept, and below code 31 one more vote of 64 decisions is
taken at c + 1. The final code is c + 1 when ones(c) + ones(c + 1) exceeds 64,
and c otherwise. With Gaussian noise at the slicer input, the sum exceeds 64
exactly when the threshold at c + 1 lies nearer zero than the threshold at c,
so the residual is centred on zero. A slicer that ends at 0 or 31 and fails
the density check is out of range. The level code is 0 throughout, and code
15 puts equal capacitance on both integration nodes.

Testbench
---------

``benches/trim.py`` is the command bench ``trim``. It runs once per mismatch
sample at the typical corner and prints ``residual_mv`` (at the final codes),
``truncated_residual_mv`` (at the codes that the search found) and
``before_mv``.

Its decks hold the bias cell, the data lane's ``rx_data`` (front end, level
DAC, four slicers and their trims), the real ``rx_clock_tree``, all eight
pads, ``channel_12mm`` and the line driver. The clock pair of the channel ends
in 50 ohm at mid at both ends. Kit buffers stand in for the deserialisers'
data and clock inputs and the divider's clock input, because the four
deserialisers and the divider would add 918 MOSFETs to the 460 of the search
deck. The clock tree is driven by 1 GHz sine sources through two
sg13g2_buf_4, which give clk_pi edges of 52 to 59 ps (20 to 80%) and the
slicer clocks 45 to 51 ps (34 and 44 ps from a 40 ps pulse). A pulse source is
not used because each of its corners forces short time steps, and the sine
sources cut the time points by 36% and the Newton iterations by 23%.

The search runs in one transient from an operating point with the SST at
``mid`` and the clock running as on the chip. The first decision is taken one
clock period after the operating point, so every slicer has decided once
before it. A slicer's six decisions (five trial bits and the density check)
take six consecutive edges of its own clock, and the next slicer starts on
the first edge of its own phase, half a period after the density check,
because it already sits at code 10000. The transient stops 0.75 ns after each
of the searched slicer's clock crossings, about 0.4 ns after its clock edge
and still in evaluation, reads the latch, sets the next trial code through the
register's 2 kohm source resistance and resumes. One decision stands for each
64-decision vote, because the devices are noiseless in a transient. The 24
decisions take 23.4 ns.

A noiseless decision cannot show the rounding step, so the bench computes its
two votes instead. It reads each slicer's threshold at c and at c + 1 on the
ramps below, and the front end's noise at the slicer inputs from the ``.noise``
run of ``frontend()`` in ``benches/measure.py``, on the same sample (about
1.5 mV rms at tt). Each vote's expected ones are 64 Phi(-t / sigma), with t
the threshold and sigma the noise, and the rule above then gives the final
code. Thresholds mirrored about zero fill exactly one vote between them and
keep c, as a tie of counts does.
The search deck keeps c for a slicer that has been searched, so a slicer
searched later sees its neighbour at c, not at its rounded code.

The offsets are measured in a second deck, in which a bench source at mid
(VDD/2) and 50 ohm a side stands for the SST. The mismatch of a sample is
drawn in instance order, so both decks list the shared devices in the same
order, and the bench checks that the bias cell and the level DAC read the same
in both. The line's levels below are given at the slicer inputs for a
nominal gain of 0.17 from the source, and every figure uses the differential
that is read at the slicer inputs 50 ps before each of a slicer's clock
edges. The line is
held at zero for 2.5 ns, and each slicer's reading at its second edge is its
zero reading. The line then rises with the found codes from -10.5 mV at
1.5 mV a clock period, and at 8 mV a period above +14 mV. Every trim then
moves one code up (31 stays) and the line rises again from -6 mV at the same
rates, since the threshold one code up lies at or just above zero. The
trims then move to code 15 and the line rises at 8 mV a period from 10 mV
below the lowest offset that the codes allow for, taken as 2 or 12 mV a code
from code 15, whichever is lower. Each slicer's threshold one code up is
therefore read with the other three slicers one code up as well.

The transient stops once a period to read the four slicers' outputs, so the
ramps follow the slicers:

- A ramp ends when every slicer has decided 1 on three edges in a row after a
  0 (two for the offsets before trim).
- A slicer that decides 1 on its first two edges of a ramp has its flip below
  the ramp's start. The residual ramp and the ramp one code up then start
  again from -26 mV, and then from -120 mV at 8 mV a period up to -26 mV. The
  ramp before trim starts again 40 mV lower, and then from -120 mV.
- A ramp that reaches +120 mV ends with the slicers that have not flipped.

A slicer's flip is the midpoint between the highest reading that it decided 0
and the lowest that it decided 1, and its offset is the flip less its own zero
reading. The front end's offset is therefore included. The residual has a
resolution of 1.5 mV within -26 to +14 mV, and the offset before trim 8 mV.
A slicer that never flipped on a ramp gets the bound that the ramp measured,
its highest reading decided 0 or its lowest decided 1, less its zero reading,
and the figure takes it as the slicer's offset. A bound lies at the end of a
ramp, so it can only fail a row. The bench exits non-zero only where a ramp
gave a slicer no decision at all.

``python3 benches/trim.py --self-test`` checks the search, the flip, the
readings and their bounds, the worst case and the ramps against known answers
and a garbled codes file, and ``tests/test_bench_figures.py`` checks the
rounding step on known thresholds. You can run one sample with
``signoff sim`` on a configuration that holds the bench, for example
``--corner tt --samples 2``, and the 16 samples with
``make trim-samples TRIM_JOBS=4``.

Results at tt
-------------

Schematic, typical corner, 1.2 V, 27 C, mismatch seeds 1 to 16, from
``make trim-samples TRIM_JOBS=3`` (``signoff sim`` with three samples at a
time, other jobs sharing the machine). The residual is the flip less the zero
line's reading, so a negative value is a threshold below the zero line. The
final codes are those of the rounding step.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes found, de, do, ee, eo
     - Final codes
     - Residual at the codes found (mV)
     - Residual at the final codes (mV)
     - truncated_residual_mv
     - residual_mv
     - before_mv
     - CPU (s)
   * - 1
     - 16, 16, 15, 17
     - 16, 16, 15, 17
     - -3.34, -3.62, -4.52, -1.63
     - -3.34, -3.62, -4.52, -1.63
     - 4.519
     - 4.519
     - 13.435
     - 113
   * - 2
     - 12, 14, 14, 13
     - 13, 14, 14, 13
     - -6.98, -1.34, -1.89, -2.62
     - +1.02, -1.34, -1.89, -2.62
     - 6.983
     - 2.620
     - 13.035
     - 115
   * - 3
     - 12, 9, 9, 10
     - 13, 9, 9, 10
     - -4.75, -2.90, -3.35, -1.59
     - +3.68, -2.90, -3.35, -1.59
     - 4.750
     - 3.685
     - 39.727
     - 113
   * - 4
     - 16, 18, 13, 17
     - 16, 18, 13, 17
     - -1.78, -1.26, -3.06, -1.26
     - -1.78, -1.26, -3.06, -1.26
     - 3.064
     - 3.064
     - 24.433
     - 126
   * - 5
     - 22, 22, 20, 18
     - 22, 23, 21, 19
     - -3.31, -4.01, -5.84, -4.01
     - -3.31, +3.38, +2.78, +3.38
     - 5.840
     - 3.383
     - 59.376
     - 115
   * - 6
     - 18, 20, 20, 21
     - 18, 21, 20, 22
     - -0.65, -5.19, +3.68, -5.19
     - -0.65, +1.92, +3.68, +3.34
     - 5.194
     - 3.682
     - 52.560
     - 128
   * - 7
     - 17, 16, 13, 11
     - 17, 16, 13, 11
     - -3.18, -1.25, -0.60, +0.13
     - -3.18, -1.25, -0.60, +0.13
     - 3.184
     - 3.184
     - 30.209
     - 126
   * - 8
     - 10, 12, 13, 11
     - 11, 12, 13, 11
     - -6.75, -2.67, -3.16, -1.44
     - +0.92, -2.67, -3.16, -1.44
     - 6.750
     - 3.163
     - 28.117
     - 116
   * - 9
     - 19, 18, 20, 20
     - 20, 19, 20, 21
     - -5.34, -4.71, -0.59, -3.60
     - +2.22, +0.67, -0.59, +3.27
     - 5.337
     - 3.270
     - 45.133
     - 124
   * - 10
     - 19, 18, 18, 17
     - 20, 19, 19, 18
     - -4.42, -3.71, -3.17, -4.94
     - +2.66, +3.35, +2.66, +2.04
     - 4.943
     - 3.355
     - 34.130
     - 113
   * - 11
     - 13, 10, 13, 14
     - 14, 11, 14, 14
     - -4.52, -5.15, -5.65, -3.92
     - +2.12, +1.63, +0.87, -3.92
     - 5.648
     - 3.922
     - 30.593
     - 119
   * - 12
     - 15, 13, 15, 13
     - 16, 14, 16, 14
     - -7.91, -6.41, -4.74, -5.17
     - +0.71, +1.58, +3.51, +2.88
     - 7.912
     - 3.509
     - 11.775
     - 121
   * - 13
     - 15, 13, 14, 13
     - 15, 13, 14, 13
     - -1.88, -1.38, -1.88, -2.51
     - -1.88, -1.38, -1.88, -2.51
     - 2.506
     - 2.506
     - 7.377
     - 112
   * - 14
     - 9, 10, 13, 13
     - 9, 10, 14, 13
     - -1.09, -4.08, -5.98, -2.64
     - -1.09, -4.08, +1.11, -2.64
     - 5.982
     - 4.084
     - 38.131
     - 119
   * - 15
     - 19, 17, 17, 16
     - 19, 17, 17, 16
     - -2.05, -2.24, -2.05, -3.56
     - -2.05, -2.24, -2.05, -3.56
     - 3.562
     - 3.562
     - 32.014
     - 119
   * - 16
     - 12, 14, 13, 14
     - 12, 15, 14, 15
     - -3.58, -4.95, -5.60, -6.03
     - -3.58, +2.70, +0.69, +0.26
     - 6.030
     - 3.583
     - 18.922
     - 117

The search found the same codes as before the rounding step, and its
residuals repeat the earlier record: 62 of the 64 lie below zero, their mean
is -3.36 mV and the worst is 7.91 mV (sample 12, de). The rounding step moved
26 of the 64 slicers one code up. At the final codes 36 of the 64 residuals
lie below zero, their mean is -0.39 mV, they range from -4.52 to +3.68 mV, and
the worst ``residual_mv`` is 4.52 mV (sample 1, ee), so ``offset_residual`` is
met on all 16 samples with 7.5 mV to spare. One code up the threshold lay 5.4 to
9.4 mV higher (7.4 mV on average), so a residual of up to about half of that
remains. The front
end's noise at the slicer inputs was 1.42 to 1.56 mV rms.

The worst ``before_mv`` is 59.4 mV on sample 5, and 3 of 16 samples exceed
the stretch row's 40 mV. No slicer ended out of range, and no decision had
under 0.3 V on the latch when read. Six flips at the codes found and four one
code up show decisions that overlap by 1.0 to 1.6 mV. The ramp before trim of
sample 12 started again from -50 mV. The SST at ``mid`` left -2.6 to +1.3 mV
differential at the receiver pads, which the search sees and the bench source
does not. Against the earlier record, 60 of the 64 offsets before trim moved
by +0.1 to +0.7 mV, now that their ramp follows the ramp one code up, and four
by -6.2 to -7.2 mV (do of samples 2 and 13, de of samples 6 and 7), because
at code 15 the slicers flip near the same input and move each other's flips
(see below).

Waiting code and the last trial bit
-----------------------------------

The two slicers that share a clock edge (de with ee, do with eo) move each
other's thresholds through the front end's output, which all four slicers
load. Slicers that wait at code 0 decide 1 on every edge and disturb the
search of the others, so the calibration holds them at code 10000
(offset_calibration waiting-code note). On sample 1 the same bench
with slicers waiting at code 0 ends with do at code 15 and a residual of
-12.87 mV, and with slicers waiting at code 10000 do ends at code 16 and
-3.62 mV.

The last trial bit of a slicer is decided by a small margin when its
threshold at that code lies near zero, and a slight change to the deck can
turn it. A run at reltol 5e-4 in place of 1e-3 moved one code on samples 1
and 2 (eo from 17 to 16 and ee from 14 to 13). A bias cell with four units in
ib_pi's output mirror, which loads nothing in these decks and moved the level
DAC's bias by 1 uV, turned ee down by one code on samples 2, 6 and 7, and
moved ee's flip on the ramp by 6.2, 8.4 and 7.8 mV, because the other
slicers flip near the same input. Its worst residual was 8.39 mV (sample 7,
ee at -8.39 mV with code 12 in place of -0.60 mV with code 13). The ramps
themselves are steadier: where the codes agreed, the residuals of sample 1
repeated within 0.1 mV at reltol 5e-4, and seven of the eight offsets before
trim of samples 1 and 2 within 0.2 mV.

At code 15 every slicer flips near the same input, so the offsets before trim
spread further than the trim's step suggests, up to about 12 mV a code.

CPU
---

A sample took 112 to 128 CPU seconds (31.6 CPU minutes for the 16 samples,
three at a time with other jobs on the machine): 44 to 52 for the search, 6 to
11 for the front end's ``.noise`` run and 56 to 74 for the ramps. Run with
sample 2 alone, two at a time, sample 1 took 101 CPU seconds (38, 8 and 54).
Before the rounding step a sample took 71 to 94 CPU seconds (82 on average,
21.8 CPU minutes for the 16, four at a time on a shared machine), 38 to 51 for
the search and 33 to 46 for the ramps, and sample 1 took 89. The rounding step
adds the ``.noise`` run and the ramp one code up, 11 to 16 ns from -6 mV at
1.4 to 1.7 CPU seconds a nanosecond, about 20 to 40 CPU seconds a sample in
all, so the 16 samples are not held to the 22 CPU minutes of the bench without
it. The thresholds one code
up lay at +0.26 mV and above, so that ramp could start nearer zero and save
about 3 ns, with a restart from -26 mV for any slicer below its start.

Before this bench was reworked a sample took 156 to 200 CPU seconds (47 CPU
minutes for the 16), and the earlier bench took 160 CPU seconds for sample 1
on the same machine during that work. The search simulates 23.4 ns and the
ramps now 31.5 to 44.5 ns, each deck with about 4 s of parsing and 3 s of
operating point. A nanosecond costs 1.4 to 1.7 CPU seconds, of which the
channel takes about a third (a 10 ns run took 18.9 s of transient with the
channel and 12.6 s with its DC resistance in its place). These changes gave
the rework's saving:

- the sine clock sources, a third fewer time points;
- the search on consecutive edges from the operating point, 23.4 ns in place
  of 25.2 ns;
- ramps that end when every slicer has flipped and start where the offsets
  can lie, 20.5 to 29.5 ns (before the ramp one code up) in place of 54 ns,
  with no second deck for a wide ramp;
- the offsets before trim at 8 mV a period in place of 5 mV.

The following were timed on a 10 ns run of the search deck and not taken.
reltol 2e-3 cut the Newton iterations by 22%, but whole runs of samples 1 and
2 at that setting moved residuals by up to 4.1 mV and offsets before trim by
up to 4.6 mV, with decisions overlapping by up to 4.1 mV. KLU cut the
transient by about 13%, but its operating point took 1,600 iterations in
place of 250. Maximum steps of 30, 40, 60, 100 and 200 ps all took more
iterations than 50 ps, and bypass and itl4 did not change the time. chgtol
1e-13 with abstol 1e-9 cut the iterations by a quarter and was not tried on
the figures. Of the decks' devices only the kit buffer on ck_div (4 MOSFETs)
loads nothing that the slicers see, and it stays as the tree's real load on
that output. The SST (68 of the search deck's 460 MOSFETs) stays in the
search, and the clock tree (83) stays in both decks because it drives the
slicer clocks.

This is well above the 8 CPU minutes that the plan gives the trim bench for
its 16 samples, and the planted fault reruns the samples at 2.7 to 3.1 CPU
minutes each (two samples run), so the bench stays a make target outside CI
(see the planted fault below).

Trim at -40 C, residual at 125 C
--------------------------------

``make trim-s5`` writes a configuration with two corners at the typical
process and 1.2 V (tt_cold at -40 C and tt_hot at 125 C), searches and rounds
every sample at -40 C (``--codes-out``, with the ramps at the codes found and
one code up but not the ramp before trim), and measures the residual at 125 C
with the same codes (``--codes-in`` with ``--residual-only``). The record
below comes from ``make trim-s5 TRIM_JOBS=4`` on seeds 1 to 16, before the
bench had the rounding step, when ``--codes-out`` ran no ramps. It has not
been run again with the rounding step.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes de, do, ee, eo
     - Residual at 125 C (mV)
     - residual_mv
     - CPU cold, hot (s)
   * - 1
     - 17, 16, 15, 17
     - +10.92, -1.17, -1.57, +7.77
     - 10.920
     - 55, 38
   * - 2
     - 13, 13, 13, 13
     - +1.16, -11.43, -12.98, -6.21
     - 12.982
     - 47, 46
   * - 3
     - 10, 8, 8, 8
     - -33.28, -26.11, -23.77, -30.23
     - 33.280
     - 50, 47
   * - 4
     - 16, 18, 13, 17
     - +1.78, +0.10, -0.57, +2.41
     - 2.413
     - 53, 29
   * - 5
     - 23, 23, 21, 19
     - +15.63, +13.61, +15.63, +13.61
     - 15.633
     - 44, 38
   * - 6
     - 19, 22, 21, 23
     - +21.84, +25.03, +28.51, +25.03
     - 28.507
     - 49, 43
   * - 7
     - 17, 16, 12, 11
     - -2.27, +1.31, -8.28, -1.24
     - 8.284
     - 51, 25
   * - 8
     - 9, 10, 11, 9
     - -26.97, -29.07, -32.14, -29.07
     - 32.139
     - 52, 47
   * - 9
     - 22, 21, 22, 22
     - +40.83, +37.48, +34.18, +30.81
     - 40.831
     - 49, 41
   * - 10
     - 20, 18, 19, 18
     - +7.26, +0.07, +7.26, +5.34
     - 7.264
     - 43, 37
   * - 11
     - 12, 10, 13, 14
     - -18.40, -13.45, -10.38, -9.76
     - 18.405
     - 52, 37
   * - 12
     - 16, 14, 16, 14
     - +7.32, +6.58, +11.08, +9.05
     - 11.078
     - 52, 43
   * - 13
     - 14, 12, 13, 13
     - -16.04, -14.55, -12.74, -9.68
     - 16.035
     - 47, 39
   * - 14
     - 8, 9, 13, 13
     - -16.73, -16.38, -10.65, -6.22
     - 16.735
     - 47, 49
   * - 15
     - 20, 18, 18, 17
     - +14.41, +10.27, +14.41, +12.75
     - 14.406
     - 43, 45
   * - 16
     - 11, 13, 12, 13
     - -19.16, -22.62, -22.12, -22.62
     - 22.620
     - 46, 52

The worst residual at 125 C is 40.8 mV on sample 9, and 5 of 16 samples stay
within 12 mV, so the case misses the specification's limit. The residuals
follow the distance of each code from the balanced code: over the 64 slicers
a straight line gives 3.8 mV a code times (code - 15) - 1.9 mV, with a
correlation of 0.90. The codes found at -40 C therefore over-correct at
125 C, which is the review's case S5 (the trim's millivolts per code follow
the slicer's operating point), but far more than the review's estimate of
about 4 mV on a 30 mV correction. The trim step was not measured at each
temperature here, so how much of it is the step and how much the offsets' own
drift is not separated. The circuit was not changed. The residual ramp started
again from -26 mV on four samples, and on three more went on down to -120 mV.
A sample took 43 to 55 CPU seconds cold and 25 to 52 hot.

Planted fault
-------------

``tests/faults/slicer_trim_order.patch`` wires the trim code to slicer_trim's
capacitors in reversed order, so bit 0 switches the largest capacitors. The
search no longer converges on the threshold, and ``offset_residual`` fails.

Samples 1 and 2 were run on a copy of the tree with the patch applied and the
rounding step in the bench (``signoff sim`` with ``--samples 2 -j 1``).

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes de, do, ee, eo
     - Residual (mV)
     - residual_mv
     - Before at code 15 (mV)
     - before_mv
     - CPU (s)
   * - 1
     - 30, 30, 30, 30
     - -12.17, -11.70, -5.68, -14.17
     - 14.172
     - +99.56, +103.27, beyond +103.18, +95.91
     - 103.269
     - 164
   * - 2
     - 28, 28, 28, 28
     - -42.85, -46.45, -50.17, -46.45
     - 50.167
     - beyond +107.42, +111.09, +107.33 and +111.09
     - 111.089
     - 184

The residual misses 12 mV on both samples, by 2.2 and 38.2 mV, and both
offset rows are recorded as missed, not as errors. Code 15 of the patched
cell is its code 30, so one and four slicers did not flip on the ramp before
trim, which ended near +120 mV at the nominal gain and 103 to 111 mV at the
slicer inputs, and those slicers' bounds stand in their place. The threshold
one code up lay beyond +99 mV on sample 1 and 64 to 76 mV above zero on
sample 2, so neither sample's codes were rounded up. The residuals are those of the bench without the rounding
step.

When the bench and the fault were put into CI once (clean clone of 9b23769),
before the bench printed its bounds, the 16 samples without the fault
reproduced the table of that time exactly. Under the fault every sample gave
a residual of 14.2 to 59.8 mV, but 11 of the 16 exited non-zero because an
offset before trim lay beyond 120 mV, and the sign-off counts a run that gives
no value as an error of the row, not as a failed row, so the fault was not
counted as caught. With the whole of CI at 200.4 CPU minutes, both were taken
out again. The fault's 16 samples have not been run with the bounds.
