Slicer offset trim
==================

Each of the four slicers has a 5-bit capacitor trim (slicer_trim). At
bring-up the logic holds the data lane's SST at ``mid``, so the front end sees
a zero-differential line at its running common mode, and
``rtl/offset_calibration.sv`` searches the trims in the order de, do, ee, eo.
Each slicer starts at code 10000 with the other slicers at the codes that the
module holds at that moment (0 for those not yet searched). The bits are set
MSB first, a trial bit is kept when the slicer decides 1, and the ones density
is then checked at the final code. A slicer that ends at 0 or 31 and fails the
check is out of range. The level code is 0 throughout, and code 15 puts equal
capacitance on both integration nodes.

Testbench
---------

``benches/trim.py`` is the command bench ``trim``. It runs once per mismatch
sample at the typical corner and prints ``residual_mv`` and ``before_mv``.

Its decks hold the bias cell, the data lane's ``rx_data`` (front end, level
DAC, four slicers and their trims), the real ``rx_clock_tree`` driven by a
1 GHz bench clock with 40 ps edges through kit buffers, all eight pads,
``channel_12mm`` and the data lane's driver. The clock pair of the channel ends
in 50 ohm at mid at both ends. Kit buffers stand in for the deserialisers'
data and clock inputs and the divider's clock input, because the four
deserialisers and the divider would add 918 MOSFETs to the 440 of the deck.

The search runs in one transient from an operating point with the SST at
``mid`` and the clock running as on the chip. The transient stops after every
decision, the next trial code is set through the register's 2 kohm source
resistance, and the run resumes. One decision stands for each 64-decision vote,
because the devices are noiseless in a transient. A slicer's first trial waits
a whole precharge after its code is set. The 24 decisions take 25 ns.

The offsets are measured in a second deck, with the SST replaced by a bench
source at mid and 50 ohm a side. The mismatch of a sample is drawn in instance
order, so both decks list the shared devices in the same order, and the bench
checks that the bias cell and the level DAC read the same in both. The line is
held at zero differential for 3 ns, then rises slowly through a window of -16
to +10 mV at the found codes (1.5 mV a clock period at the slicer inputs). The
trims then move to code 15 and the line rises through -70 to +70 mV (5 mV a
period). The differential at the slicer inputs is read 50 ps before each of a
slicer's clock edges. A slicer's flip is the midpoint between the highest
reading that it decided 0 and the lowest that it decided 1, and its offset is
the flip less its own reading on the zero line. The front end's offset is
therefore included. A slicer that does not flip in its window gets a second,
wide ramp of -120 to +120 mV (8 mV a period). A figure that cannot be measured
on every slicer is left out and the bench exits non-zero.

``python3 benches/trim.py --self-test`` checks the search, the flip and the
worst case against known answers and a garbled codes file. You can run one
sample with ``signoff sim`` on a configuration that holds the bench, for
example ``--corner tt --samples 2``.

Results at tt
-------------

Schematic, typical corner, 1.2 V, 27 C, mismatch seeds 1 to 16. Each sample
was run with the bench's own command and signoff's header and cells for that
seed, two samples at a time (``signoff sim`` would start all 16 at once). The
residual is the flip less the zero line's reading, so a negative value is a
threshold below the zero line.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes de, do, ee, eo
     - Before at code 15 (mV)
     - Residual (mV)
     - residual_mv
     - before_mv
     - CPU (s)
   * - 1
     - 16, 15, 15, 17
     - -10.42, -12.63, -5.81, -17.20
     - -3.15, -12.57, -4.49, -0.07
     - 12.568
     - 17.198
     - 176
   * - 2
     - 12, 13, 14, 13
     - +12.92, +6.15, +8.26, +10.89
     - -6.11, -6.57, -0.60, -1.15
     - 6.569
     - 12.920
     - 189
   * - 3
     - 11, 9, 9, 10
     - +18.38, +40.43, +38.21, +35.63
     - -10.35, -4.43, -2.24, -1.63
     - 10.353
     - 40.425
     - 166
   * - 4
     - 16, 17, 13, 17
     - -10.94, -21.98, +7.91, -17.38
     - -2.20, -7.79, -3.59, -0.07
     - 7.787
     - 21.978
     - 164
   * - 5
     - 22, 22, 21, 18
     - -57.72, -59.55, -44.89, -28.44
     - -4.74, -4.14, -0.68, -4.14
     - 4.742
     - 59.550
     - 156
   * - 6
     - 18, 20, 20, 21
     - -25.22, -45.80, -34.55, -54.20
     - -2.19, -5.51, +2.24, -5.51
     - 5.510
     - 54.204
     - 166
   * - 7
     - 17, 15, 13, 11
     - -20.84, -13.83, +13.51, +30.83
     - -3.59, -9.98, -0.68, -1.63
     - 9.982
     - 30.827
     - 172
   * - 8
     - 10, 12, 13, 11
     - +30.93, +19.28, +12.45, +28.64
     - -4.65, -2.88, -3.17, -2.88
     - 4.648
     - 30.930
     - 183
   * - 9
     - 19, 18, 20, 20
     - -32.82, -30.58, -41.33, -43.41
     - -7.04, -6.48, -2.28, -3.89
     - 7.036
     - 43.415
     - 191
   * - 10
     - 19, 18, 18, 18
     - -35.08, -28.05, -30.34, -23.32
     - -6.35, -4.67, -3.55, +0.02
     - 6.349
     - 35.084
     - 200
   * - 11
     - 13, 10, 14, 14
     - +8.06, +29.01, +8.06, +5.54
     - -3.48, -5.65, +0.54, -2.79
     - 5.648
     - 29.008
     - 183
   * - 12
     - 16, 13, 15, 13
     - -5.90, +5.51, -5.90, +10.24
     - +0.67, -5.45, -4.52, -4.19
     - 5.455
     - 10.236
     - 173
   * - 13
     - 15, 12, 14, 13
     - -1.40, +10.15, +7.81, +10.15
     - -3.44, -9.09, -2.17, -2.66
     - 9.086
     - 10.149
     - 175
   * - 14
     - 8, 10, 13, 13
     - +43.48, +30.97, +8.68, +11.06
     - -6.32, -4.66, -6.32, -4.66
     - 6.316
     - 43.480
     - 181
   * - 15
     - 19, 17, 17, 16
     - -33.01, -21.89, -15.10, -12.76
     - -2.00, -2.47, -2.00, -3.87
     - 3.867
     - 33.007
     - 175
   * - 16
     - 12, 14, 13, 14
     - +16.74, +0.97, +7.59, +0.97
     - -2.12, -3.97, -5.90, -6.41
     - 6.415
     - 16.743
     - 176

The worst ``residual_mv`` is 12.57 mV on sample 1 (slicer do), against the
specification's 12 mV, so ``offset_residual`` misses on one sample of 16. The
other 15 samples give 3.9 to 10.4 mV. The worst ``before_mv`` is 59.6 mV on
sample 5, above the stretch row's 40 mV. No slicer ended out of range, no
decision was undecided when read, and no window ramp missed a flip. The SST at
``mid`` left -2.6 to +1.3 mV differential at the receiver pads, which the
search sees and the bench source does not.

Kickback between slicers
------------------------

The two slicers that share a clock edge (de with ee, do with eo) move each
other's thresholds through the front end's output, which all four slicers
load. During the search a slicer's partner sits at code 0, where it decides 1
on every edge. At the found codes the partner flips near the same input, and
its kickback on the shared slicer inputs moves the flip of the slicer searched
first. A search with no coupling would leave each residual between one trim
step (about -3.3 mV) and 0. Every residual above 9 mV (samples 1, 3, 7 and 13)
is on a slicer searched first in its pair, and on sample 1, do ends 12.6 mV
below the zero line while eo, searched after it, ends at -0.1 mV. On several
samples both slicers of a pair give the same residual, because they flip on
the same clock edge of the ramp. At code 15 every slicer flips near the same
input, so the offsets before trim spread further than the trim's step
suggests. This is read from the ramps' decisions, and no run with the partners
held at code 0 was made to isolate it.

CPU
---

A sample took 156 to 200 CPU seconds (177 on average, 47 CPU minutes for the
16 samples): about 67 for the search and 109 for the ramps, each deck with
about 8 s of parsing and operating point. The budget is 30 CPU seconds a
sample (8 CPU minutes for 16), so the bench is about six times over it. Every
time point costs about 10 ms with the 440 MOSFETs of the search deck, and the
1 GHz clock with four slicers needs about 60 time points a nanosecond whatever
the maximum step (20 and 100 ps gave 61 and 56 CPU seconds for the same 22 ns).
The 24 decisions need 25 ns in sequence and the two windows about 50 ns. Short
runs from an operating point were not cheaper, because each operating point
needs gmin stepping and operating points after a transient are wrong with the
channel in the deck (see ``notes/trim-repeated-operating-point.rst``). Kit
buffers in place of the clock tree would remove 67 of the 440 MOSFETs.

Trim at -40 C, residual at 125 C
--------------------------------

``make trim-s5`` writes ``build/trim_s5.toml`` with two corners at the typical
process and 1.2 V (tt_cold at -40 C and tt_hot at 125 C), searches every sample
at -40 C (``--codes-out``, no thresholds), and measures the residual at 125 C
with the same codes (``--codes-in`` with ``--residual-only``). The record below
comes from the same two bench commands on seeds 1 to 16 with signoff's header
at each temperature, run two at a time, because ``signoff sim`` would start
all samples at once. ``make trim-s5`` itself was not run.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes de, do, ee, eo
     - Residual (mV)
     - residual_mv
     - CPU (s)
   * - 1
     - 16, 16, 15, 17
     - +1.91, -1.26, -1.77, +6.25
     - 6.252
     - 53
   * - 2
     - 12, 13, 13, 13
     - -7.05, -10.09, -12.57, -5.40
     - 12.566
     - 50
   * - 3
     - 10, 7, 8, 8
     - -35.21, -31.80, -21.43, -31.80
     - 35.210
     - 133
   * - 4
     - 16, 17, 14, 17
     - +0.58, -7.58, +5.60, +3.56
     - 7.585
     - 52
   * - 5
     - 23, 22, 22, 19
     - +7.47, +2.75, +22.07, +11.13
     - 22.067
     - 126
   * - 6
     - 20, 21, 22, 23
     - +21.48, +10.82, +35.91, +25.10
     - 35.906
     - 123
   * - 7
     - 17, 15, 13, 10
     - -3.47, -7.54, -0.77, -8.80
     - 8.795
     - 51
   * - 8
     - 8, 10, 11, 9
     - -40.68, -30.88, -33.95, -30.88
     - 40.685
     - 127
   * - 9
     - 22, 20, 23, 23
     - +41.83, +24.36, +41.83, +38.43
     - 41.826
     - 123
   * - 10
     - 20, 18, 19, 18
     - +7.34, -0.00, +7.34, +4.06
     - 7.342
     - 127
   * - 11
     - 12, 9, 13, 13
     - -20.53, -23.89, -10.52, -17.15
     - 23.894
     - 120
   * - 12
     - 16, 14, 16, 14
     - +6.99, +6.64, +13.96, +10.60
     - 13.965
     - 121
   * - 13
     - 14, 12, 13, 12
     - -13.62, -10.26, -13.62, -16.89
     - 16.886
     - 127
   * - 14
     - 8, 9, 13, 13
     - -14.22, -17.70, -9.62, -5.39
     - 17.697
     - 125
   * - 15
     - 20, 17, 18, 17
     - +13.66, +1.23, +13.66, +10.42
     - 13.659
     - 126
   * - 16
     - 11, 13, 13, 13
     - -19.96, -23.23, -13.49, -23.23
     - 23.228
     - 123

The worst residual at 125 C is 41.8 mV on sample 9, and 4 of
16 samples stay within 12 mV, so the case misses the specification's
limit. The residuals follow the distance of each code from the balanced code:
over the 64 slicers a straight line gives 3.8 mV a code times (code - 15)
-3.0 mV, with a correlation of 0.88. The codes found at -40 C therefore
over-correct at 125 C, which is the review's case S5 (the trim's millivolts per
code follow the slicer's operating point), but far larger than the review's
estimate of about 4 mV on a 30 mV correction. The trim step was not measured
at each temperature here, so how much of it is the step and how much the
offsets' own drift is not separated. The circuit was not changed. The search
took 71 to 82 CPU seconds a sample at -40 C and the residual
50 to 133 at 125 C, the larger ones where a slicer needed the
wide ramp.

Planted fault
-------------

``tests/faults/slicer_trim_order.patch`` wires the trim code to slicer_trim's
capacitors in reversed order, so bit 0 switches the largest capacitors. The
search no longer converges on the threshold, and ``offset_residual`` fails.

Seeds 1 and 2 were run on a patched copy of the tree.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes de, do, ee, eo
     - Residual (mV)
     - residual_mv
     - CPU (s)
   * - 1
     - 30, 30, 30, 30
     - -12.09, -11.50, -4.77, -18.20
     - 18.20
     - 340
   * - 2
     - 28, 28, 28, 28
     - -37.65, -48.60, -52.17, -48.60
     - 52.17
     - 346

``offset_residual`` fails on both. Code 15 of the patched cell is its code 30,
so three or four slicers did not flip within -120 to +120 mV on the wide ramp
at code 15. ``before_mv`` is then left out and the bench exits non-zero after
printing ``residual_mv``. Note that sample 1 misses the row without the fault
as well, so the fault is caught on a row that is not yet met.
