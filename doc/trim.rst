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
``before_mv``. ``make trim-ss-cold`` runs the same samples at ss_cold.

Its decks hold the bias cell, the data lane's ``rx_data`` (front end, level
DAC, four slicers and their trims), all eight pads, the channel and the line
driver. The clock pair of the channel ends in 50 ohm at mid at both ends. Kit
buffers stand in for the deserialisers' data and clock inputs, because the
four deserialisers would add several hundred MOSFETs to the decks. Three more
parts stand in for the lane's own, each for a reason given beside it in the
bench:

- The channel is its DC resistance, 4.752 ohm a line, as in the slicer bench.
  The line is static during the search and moves at most 8 mV a nanosecond at
  the slicer inputs on the ramps, whose readings are taken at the slicer
  inputs themselves, so the 24-section ladder changes nothing that the bench
  reads. It took about a third of the transient's CPU, and its coupled
  inductors leave an operating point after a transient off its DC solution
  (see the trim bench's operating-point note), which the noise run below
  needs.
- One sg13g2_buf_8 a slicer clock stands in for ``rx_clock_tree``. The
  tree's four offset lines switch on every edge, and with them it took 69% of
  the search deck's transient (a 10 ns run took 36.6 CPU seconds with the
  tree and 13.1 with the buffers, both with the ladder). The tree also opened
  its gate only on the third clk_pi edge after the operating point, so the
  bench's first decision read a slicer at rest (trim bench clock-tree note).
  Driven from clk_pi and clk_pi_b, the buffers give the slicer clocks 48 ps
  rising and falling edges (20 to 80%) at tt, within the tree's 45 to 51 ps,
  fire ck_de with ck_ee and ck_do with ck_eo at the same instant as the tree
  does at the zero-offset code, and put the slicer edges 0.24 ns after
  clk_pi's source crossing at tt, about where the tree puts them.
- clk_pi and clk_pi_b come from 1 GHz sine sources through two
  sg13g2_buf_4 in place of the interpolator's output buffer. A pulse source
  is not used because each of its corners forces short time steps.

The search runs in one transient from an operating point with the SST at
``mid`` and the clock running as on the chip. The first decision is taken one
clock period after the operating point, so every slicer has decided once
before it. A slicer's six decisions (five trial bits and the density check)
take six consecutive edges of its own clock, and the next slicer starts on
the first edge of its own phase, half a period after the density check,
because it already sits at code 10000. A short run of the same deck to the
end of the warm period first measures each slicer clock's falling edge
against its source crossing. The transient then stops 50 ps before each of
the searched slicer's falling clock edges, at the end of the evaluate phase, reads the latch, sets the next
trial code through the register's 2 kohm source resistance and resumes. The
read follows the corner's own clock, at 0.67 to 0.69 ns after the source
crossing at tt and 0.74 to 0.76 ns at ss_cold (trim bench ss_cold read-time
note). One decision stands for each 64-decision vote, because the devices
are noiseless in a transient. The last of the 24 decisions is read 23.4 ns
into the transient at tt.

A noiseless decision cannot show the rounding step, so the bench computes its
two votes instead. It reads each slicer's threshold at c and at c + 1 on the
ramps below, and the noise at the slicer inputs from a ``.noise`` run at the
end of the ramps, with the line back at mid and every slicer clock low, as in
the front end's own noise run (about 1.5 mV rms at tt; 1.503 mV against the
front end's own 1.506 mV on sample 1). Each vote's expected ones are 64
Phi(-t / sigma), with t the threshold and sigma the noise, and the rule above
then gives the final code. Thresholds mirrored about zero fill exactly one
vote between them and keep c, as a tie of counts does. The sum of the two
votes exceeds 64 exactly when t(c) + t(c + 1) < 0, whatever the noise, so
the noise sets only the printed votes, never the final code.
The search deck keeps c for a slicer that has been searched, so a slicer
searched later sees its neighbour at c, not at its rounded code.

The offsets are measured in a second deck, in which a bench source at mid
(VDD/2) and 50 ohm a side stands for the SST. The mismatch of a sample is
drawn in instance order, so both decks list the shared devices in the same
order, and the bench checks that the bias cell and the level DAC read the same
in both, within 0.1 mV. A different draw moves them by millivolts, and the
operating point's source stepping leaves them up to about 12 uV apart on the
same draw. The line's levels below are given at the slicer inputs for a
nominal gain of 0.17 from the source, and every figure uses the differential
that is read at the slicer inputs 50 ps before each of a slicer's clock
edges. The line is held at zero for 3.05 ns, and each slicer's reading at its
second edge is its zero reading. The line then rises with the found codes
from -10.5 mV at 1.5 mV a clock period, and at 8 mV a period above +14 mV.
Every trim then moves one code up (31 stays) and the line rises again from
-3 mV at the same rates, since the search decided 0 at code c + 1 and the
threshold one code up therefore lies above zero in the search's conditions.
The ramp's first counted edges come a period after its start, at -1.5 and
0 mV, so a slicer whose threshold one code up lies below zero in the ramp
deck starts the ramp again from -26 mV (sample 13 below, about 15 CPU
seconds). The trims then move to code 15 and the line rises at 8 mV a
period from 10 mV below the lowest offset that the codes allow for, taken as
2 or 12 mV a code from code 15, whichever is lower. Each move of the line
between ramps takes a 0.5 ns slew and a 0.5 ns hold. Each slicer's threshold
one code up is read with the other three slicers one code up as well.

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
rounding step on known thresholds. The bench is in ``signoff/lane.toml``, so
you can run two samples with ``signoff sim signoff/lane.toml trim --corner tt
--samples 2`` and the 16 with ``make trim-samples TRIM_JOBS=3``.

Results at tt
-------------

Schematic, typical corner, 1.2 V, 27 C, mismatch seeds 1 to 16, from
``signoff sim signoff/lane.toml trim --corner tt --samples 16 -j 2 --out
build/sim_trim16b`` (two samples at a time, with other jobs loading the
machine to a load average of about 4 on its 8 cores). The residual is the
flip less the zero line's reading, so a negative value is a threshold below
the zero line. The final codes are those of the rounding step.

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
     - -2.56, -3.35, -3.93, -2.11
     - -2.56, -3.35, -3.93, -2.11
     - 3.929
     - 3.929
     - 16.618
     - 56
   * - 2
     - 12, 14, 13, 13
     - 13, 14, 14, 14
     - -5.85, -2.32, -7.38, -3.96 (overlap 1.54)
     - +1.00, -2.32, -0.60, +2.92
     - 7.381
     - 2.918
     - 12.551
     - 56
   * - 3
     - 12, 9, 9, 10
     - 13, 10, 9, 10
     - -3.09, -3.38, -3.09, -2.10
     - +2.49, +3.34, -3.09, -2.10
     - 3.380
     - 3.335
     - 41.589
     - 58
   * - 4
     - 16, 18, 13, 17
     - 16, 18, 14, 17
     - -1.46, -3.44, -4.15, -0.60
     - -1.46, -3.44, +4.12, -0.60
     - 4.148
     - 4.121
     - 28.639
     - 58
   * - 5
     - 22, 22, 20, 18
     - 22, 23, 21, 19
     - -3.16, -5.04, -4.46, -5.04
     - -3.16, +0.61, +2.62, +2.24
     - 5.035
     - 3.157
     - 55.268
     - 57
   * - 6
     - 18, 20, 19, 21
     - 18, 21, 20, 22
     - -1.63, -6.37, -5.98, -6.37
     - -1.63, +0.58, +2.29, +0.58
     - 6.372
     - 2.294
     - 49.846
     - 59
   * - 7
     - 17, 16, 12, 10
     - 17, 16, 13, 11
     - -2.89, -2.27, -7.51, -6.79
     - -2.89, -2.27, -0.29, +1.83
     - 7.512
     - 2.893
     - 31.809
     - 55
   * - 8
     - 10, 12, 13, 11
     - 11, 12, 13, 11
     - -7.20, -2.53, -2.76, -2.53
     - +0.94, -2.53, -2.76, -2.53
     - 7.205
     - 2.761
     - 29.134
     - 56
   * - 9
     - 19, 18, 20, 20
     - 20, 19, 20, 21
     - -5.48, -6.39, -1.30, -3.66
     - +2.53, +0.19, -1.30, +3.08
     - 6.388
     - 3.082
     - 43.552
     - 59
   * - 10
     - 19, 18, 18, 18
     - 20, 18, 18, 18
     - -5.88, -3.55 (overlap 1.65), -2.96, +0.86
     - +2.83, -3.55 (overlap 1.65), -2.96, +0.86
     - 5.879
     - 3.545
     - 38.324
     - 58
   * - 11
     - 13, 10, 13, 14
     - 14, 11, 14, 15
     - -4.30, -4.94, -5.67, -3.72
     - +2.40, +1.79, +0.93, +2.96
     - 5.675
     - 2.959
     - 31.949
     - 74
   * - 12
     - 15, 13, 15, 13
     - 16, 14, 16, 14
     - -9.06, -6.65, -4.57, -5.10
     - +0.90, +0.27, +3.79, +3.12
     - 9.064
     - 3.793
     - 6.656
     - 63
   * - 13
     - 15, 13, 13, 13
     - 15, 13, 14, 13
     - -2.63, -2.20, -8.98, -2.08
     - -2.63, -2.20, -1.04 (overlap 1.50), -2.08
     - 8.981
     - 2.630
     - 13.759
     - 68
   * - 14
     - 8, 10, 13, 13
     - 9, 11, 14, 13
     - -7.55, -4.11, -5.92, -4.11
     - -0.45, +2.90, +1.20, -4.11
     - 7.553
     - 4.111
     - 39.919
     - 49
   * - 15
     - 19, 17, 17, 16
     - 19, 17, 17, 16
     - -2.84, -3.64, -1.62, -3.64
     - -2.84, -3.64, -1.62, -3.64
     - 3.636
     - 3.636
     - 28.460
     - 55
   * - 16
     - 12, 14, 13, 14
     - 12, 15, 14, 15
     - -3.17, -4.98, -5.54, -6.33
     - -3.17, +2.84, +0.92, +0.14
     - 6.332
     - 3.171
     - 19.351
     - 58

At the codes found, 63 of the 64 residuals lie below zero, their mean is
-4.17 mV and the worst is 9.06 mV (sample 12, de). The rounding step moved 34
of the 64 slicers one code up. At the final codes 33 of the 64 residuals lie
below zero, their mean is -0.31 mV, they range from -4.11 to +4.12 mV, and
the worst ``residual_mv`` is 4.12 mV (sample 4, ee), so ``offset_residual``
is met on all 16 samples with 7.9 mV to spare. The noise at the slicer inputs
was 1.42 to 1.55 mV rms. The slicer clocks fell 0.218 to 0.236 ns after
their source crossings, and every decision had at least 0.3 V on the latch
when read.

The worst ``before_mv`` is 55.3 mV on sample 5, and 4 of 16 samples exceed
the stretch row's 40 mV (samples 3, 5, 6 and 9, at 41.6, 55.3, 49.8 and
43.6 mV). The ramp one code up started again from -26 mV on sample 13, and
the ramp before trim from -48 mV on sample 11 and from -50 mV on samples 12
and 13. No slicer ended out of range.

Against the same bench with the fixed read 0.64 ns after the crossing and the
2.05 ns zero line, whose 16 samples this page gave before, the codes found
differ on 5 of the 64 slicers (do and ee of sample 2, ee of sample 5, ee and
eo of sample 7) and the final codes on 5 (eo of sample 2, do of samples 3,
10 and 15, ee of sample 8). On samples 1 to 4 the two search decisions that
turned were two of the three that the latch had not fully resolved at the
fixed read, so their inputs lay nearest zero (trim bench ss_cold read-time
note). Each final code that moved has t(c) + t(c + 1) within 1.1 mV of zero,
under one ramp step, and on do of sample 3 it is -0.04 mV. Where the final
codes agree, 39 of the 59 residuals repeat within 0.1 mV and the rest moved
by -1.53 to +2.52 mV.

Results at ss_cold
------------------

Schematic, slow corner at -40 C and 1.14 V, mismatch seeds 1 to 16, from
``make trim-ss-cold`` (``signoff sim signoff/lane.toml trim --corner ss_cold
--samples 16 -j 2``). The slicer clocks fell 0.287 to 0.309 ns after their
source crossings, so each decision was read 0.74 to 0.76 ns after the
crossing.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes found, de, do, ee, eo
     - Final codes
     - Residual at the codes found (mV)
     - Residual at the final codes (mV)
     - Offset before trim (mV)
     - residual_mv
     - before_mv
     - CPU (s)
   * - 1
     - 16, 16, 15, 17
     - 17, 16, 15, 18
     - -2.81, -1.51, -1.24, -3.78
     - +2.67, -1.51, -1.24, +3.04
     - -5.13, -7.92, -5.13, -17.03
     - 3.043
     - 17.032
     - 43
   * - 2
     - 13, 14, 13, 13
     - 13, 14, 13, 13
     - +0.15, -0.28, -2.65, -0.28
     - +0.15, -0.28, -2.65, -0.28
     - +13.32, +1.07, +5.51, +9.31
     - 2.645
     - 13.322
     - 40
   * - 3
     - 11, 8, 8, 8
     - 11, 8, 8, 8
     - +1.39, -2.65, -2.78, -2.65
     - +1.39, -2.65, -2.78, -2.65
     - +20.52, +31.93, +37.39, +40.14
     - 2.778
     - 40.141
     - 56
   * - 4
     - 16, 18, 14, 17
     - 16, 18, 14, 17
     - +0.25, -2.97, +0.26, -2.47 (overlap 0.10)
     - +0.25, -2.97, +0.26, -2.47 (overlap 0.10)
     - -9.01, -21.15, +6.95, -13.13
     - 2.968
     - 21.146
     - 56
   * - 5
     - 23, 23, 21, 19
     - 23, 23, 22, 19
     - -0.88, -1.91, -4.52 (overlap 0.10), -1.91
     - -0.88, -1.91, +3.18, -1.91
     - -47.42, -51.16, -39.04, -26.09
     - 3.180
     - 51.156
     - 65
   * - 6
     - 20, 22, 22, 24
     - 20, 23, 22, 25
     - +0.02, -3.75, +0.02, -3.75
     - +0.02, +0.27, +0.02, +1.33
     - -25.68, -46.58, -42.05, -54.83
     - 1.335
     - 54.833
     - 62
   * - 7
     - 18, 16, 12, 11
     - 18, 16, 12, 11
     - +1.73, -1.60, -2.92, -0.47
     - +1.73, -1.60, -2.92, -0.47
     - -17.41, -13.62, +16.10, +20.25
     - 2.923
     - 20.248
     - 58
   * - 8
     - 8, 10, 10, 9
     - 8, 10, 11, 9
     - -1.56, -1.18, -3.82, -1.18
     - -1.56, -1.18, +2.65, -1.18
     - +35.99, +24.31, +20.82, +32.16
     - 2.647
     - 35.986
     - 56
   * - 9
     - 22, 21, 22, 23
     - 22, 21, 22, 23
     - -2.71, -1.31, -0.75, -1.31
     - -2.71, -1.31, -0.75, -1.31
     - -44.35, -32.03, -44.43, -47.44
     - 2.706
     - 47.442
     - 52
   * - 10
     - 20, 17, 18, 17
     - 20, 18, 18, 17
     - +1.55, -3.47, +0.36, -0.95
     - +1.55, +2.32, +0.36, -0.95
     - -25.40, -13.67, -17.11, -13.67
     - 2.317
     - 25.395
     - 52
   * - 11
     - 12, 9, 13, 12
     - 13, 10, 13, 13
     - -2.87, -2.80, +0.08, -5.60
     - +2.49, +2.64, +0.08, +0.24
     - +14.79, +26.23, +15.01, +10.58
     - 2.639
     - 26.229
     - 56
   * - 12
     - 17, 15, 17, 14
     - 17, 15, 17, 15
     - -1.23, +0.44, +0.04, -2.89
     - -1.23, +0.44, +0.04, +2.55
     - -12.66, -2.06, -12.66, -2.06
     - 2.554
     - 12.656
     - 56
   * - 13
     - 14, 12, 13, 12
     - 14, 12, 14, 13
     - -2.94, -2.18, -4.41, -3.90
     - -2.94, -2.18, +1.04, +2.94
     - +4.88, +16.52, +4.88, +16.03
     - 2.943
     - 16.518
     - 59
   * - 14
     - 7, 9, 13, 13
     - 8, 9, 13, 13
     - -3.63, -2.11, -0.86, -2.11
     - +2.05, -2.11, -0.86, -2.11
     - +41.48, +28.37, +8.03, +11.57
     - 2.106
     - 41.477
     - 56
   * - 15
     - 20, 18, 18, 18
     - 20, 18, 18, 18
     - -1.33, -0.93, +2.01, +0.75
     - -1.33, -0.93, +2.01, +0.75
     - -32.20, -20.93, -16.59, -20.93
     - 2.009
     - 32.205
     - 49
   * - 16
     - 10, 12, 12, 13
     - 10, 13, 12, 14
     - -2.45, -3.39, -0.61, -3.39
     - -2.45, +2.66, -0.61, +1.35
     - +22.28, +18.04, +14.84, +10.47
     - 2.662
     - 22.282
     - 45

All 16 samples ran to the end and meet ``offset_residual``, with a worst
``residual_mv`` of 3.18 mV (sample 5, ee). At the final codes 34 of the 64
residuals lie below zero, their mean is -0.23 mV and they range from -2.97 to
+3.18 mV. At the codes found 14 of the 64 residuals lie above zero, by up to
2.01 mV (sample 15, ee), so at this corner the search's decisions and the
ramps' thresholds differ by up to about one ramp step. The rounding step moved
16 of the 64 slicers one code up. No search ended out of range, and no ramp
started again. The noise at the slicer inputs was 1.10 to 1.23 mV rms.

Fourteen of the 16 samples had one to four of their 24 decisions, 34 of 384
in all, within 0.3 V on the latch when read. On sample 1 the latch took up to
0.48 ns of the 0.49 ns evaluate phase to reach 90% of the supply, so these
are near ties that the slicer does not resolve within its evaluate phase, and
the bench takes the latch's sign. ``before_mv`` exceeds the stretch row's
40 mV on 5 of the 16 samples (3, 5, 6, 9 and 14, at 40.1, 51.2, 54.8, 47.4
and 41.5 mV). The 16 samples took 863 CPU seconds, 40 to 65 a sample.

Against the bench before this rework
------------------------------------

The bench before the rework no longer runs on the present clock tree (trim
bench clock-tree note), so the stand-ins were compared in two ways on the
same schematic at tt.

A copy of the bench with the real ``rx_clock_tree`` and ``channel_12mm`` in
both decks, two more periods before the search's first decision and a zero
line 2 ns longer, so that the tree's late gate is passed, ran samples 1 and 2
(``signoff sim`` with ``--samples 2 -j 2``, at the same time as the bench's
own run of them). It took 172 and 173 CPU seconds a sample (search 75 and 79,
ramps 98 and 94) against 49 and 59 for the bench. The bench's figures in
this section come from its earlier fixed read, 0.64 ns after the crossing,
and its 2.05 ns zero line.

.. list-table::
   :header-rows: 1

   * - Sample
     - Bench
     - Codes found
     - Final codes
     - Residual at the final codes (mV)
   * - 1
     - real tree and ladder
     - 16, 16, 15, 17
     - 16, 16, 15, 17
     - -3.28, -2.72, -4.71, -0.25
   * - 1
     - kit buffers and resistance
     - 16, 16, 15, 17
     - 16, 16, 15, 17
     - -2.56, -3.32, -3.94, -0.74
   * - 2
     - real tree and ladder
     - 13, 14, 14, 13
     - 13, 14, 14, 13
     - +0.41, -1.24, -0.73, -1.24
   * - 2
     - kit buffers and resistance
     - 12, 13, 14, 13
     - 13, 14, 14, 13
     - +0.31, -1.71, -3.12, -3.68

On sample 1 the codes agree and the residuals move by -0.60 to +0.77 mV,
about half of the ramp's 1.5 mV step, and a flip is the midpoint of two
readings 1.5 mV apart, so a shift of a few tenths of a millivolt at the
slicer can move it by a whole step. On sample 2 the search decided the last
trial bit of de and of do the other way (12 and 13 in place of 13 and 14),
the rounding step took both back up, and the final codes agree. The residual
ramp runs at the codes found, so ee and eo, whose partners then sat one code
lower, moved by 2.4 mV. The same sensitivity is described below for other
slight changes to the decks. The noise run could not be made with the ladder,
whose operating point after a transient is off (trim bench operating-point
note), so the copy took 1.5 mV, which does not change any final code.

Against the table that this page gave before the clock tree had its offset
lines (samples 1 to 4, bench with the real tree then), the codes found agree
on 15 of 16 slicers (do of sample 2 at 13 in place of 14) and the final codes
on 15 of 16 (ee of sample 4 at 14 in place of 13, where its thresholds at 13
and 14 lay at -4.15 and +4.14 mV, a tie within 0.01 mV). Where the codes
agree, the residuals moved by -2.16 to +0.89 mV, most of them by +0.2 to
+0.9 mV.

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

The bench is in ``signoff/lane.toml``, and its 16 samples at tt took 939 CPU
seconds (15.7 CPU minutes) in the run above: 49 to 74 CPU seconds a sample,
58.7 on average, of which 3.7 to 6.5 for the short run that measures the
slicer clocks' lags, 24.0 to 34.6 for the search deck and 17.2 to 39.1 for
the ramp deck with its noise run. The same 16 samples with the fixed read took
730 CPU seconds (12.2 CPU minutes, 18 to 26 for the search deck and 16 to 41
for the ramp deck). The machine was shared with other jobs, at a load average
of about 4 on 8 cores for the run above and about 7 for the earlier one, and
on it the same deck's CPU time varied by up to 40% from one run to the next
(a 10 ns copy of the ramp deck took 10.0 and 6.1 CPU seconds). Sample 1,
run once more outside ``signoff`` with one other sample beside it, took 4.8,
24.1 and 23.9 CPU seconds for its three decks, against 25.3 and 22.7 for the
two decks of the fixed read, so the short run is most of what the read times
add.

With the clock tree in its present form the bench before this rework took
3.9 CPU minutes a sample (search 82 to 83 CPU seconds, thresholds 142), and
it did not run to the end (trim bench clock-tree note). Earlier, with the
tree before its offset lines, it took 112 to 128 CPU seconds a sample.

Each deck costs about 2.6 CPU seconds to read and solve its operating point.
Where the time went, from 10 ns copies of the search deck of sample 1 at tt,
run one after the other:

.. list-table::
   :header-rows: 1

   * - Clock drivers
     - Channel
     - CPU (s)
   * - rx_clock_tree
     - ladder
     - 36.6
   * - rx_clock_tree
     - DC resistance
     - 30.0
   * - kit buffers
     - ladder
     - 13.1
   * - kit buffers
     - DC resistance
     - 8.2

The rework's saving came from these changes:

- kit buffers in place of the clock tree, about two thirds of the transient;
- the channel's DC resistance in place of the ladder, about half of what
  was left;
- the noise at the end of the ramp deck in place of the front end's own deck,
  one deck fewer (about 8 to 11 CPU seconds);
- 0.5 ns slews in place of 1 ns and the ramp one code up from -3 mV in place
  of -6 mV, about 3.5 ns of the ramp deck. A zero line of 2.05 ns in place of
  2.5 ns saved another 0.45 ns, but it did not hold two ck_do edges at
  ss_cold, and the line is now held for 3.05 ns.

These were tried on whole copies of the ramp deck of sample 1 and not kept.
KLU took as long as the default solver when both ran side by side, moved one
flip by 1.34 mV, and cannot run the noise analysis. trtol 12 cut the deck's
time by about 10% but moved the flips by up to 0.9 mV and one offset before
trim by 8 mV. Gear integration took 64% longer, and maximum steps of 25 and
100 ps each took longer than 50 ps. A noise run of 5 points a decade in place
of 20 changed the noise by 1% and the CPU time by less than the machine's
spread. Only 37 in place of 326 ``stop`` points in the ramp deck saved about
1 CPU second. sg13g2_buf_8 or sg13g2_buf_16 driven straight from the sine
sources gave rising slicer clock edges of 54 and 64 ps, outside the tree's 45
to 51 ps, so the two sg13g2_buf_4 stay in front of them.

Trim at one end of the temperature range, residual at the other
---------------------------------------------------------------

``make trim-s5`` writes a configuration with two corners at the typical
process and 1.2 V (tt_cold at -40 C and tt_hot at 125 C). It searches and
rounds every sample at -40 C (``--codes-out``, with the ramps at the codes
found and one code up but not the ramp before trim) and measures the residual
at 125 C with the same codes (``--codes-in`` with ``--residual-only``), then
does the same the other way round, and prints both. The residual ramp at the
other end is the bench's own, so a residual beyond +14 mV is read at 8 mV a
period.

Schematic, typical process, 1.2 V, mismatch seeds 1 to 16, from ``make
trim-s5 TRIM_JOBS=2`` on the present front end, with the bench's earlier fixed
read and 2.05 ns zero line. The codes are the final codes
of the rounding step at the end where they were found.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes at -40 C
     - Residual at 125 C (mV)
     - residual_mv
     - Codes at 125 C
     - Residual at -40 C (mV)
     - residual_mv
   * - 1
     - 17, 17, 16, 18
     - +10.65, +6.06, +7.85, +14.16
     - 14.155
     - 16, 16, 15, 16
     - -6.80, -5.95, -6.80, -11.77
     - 11.769
   * - 2
     - 13, 14, 14, 13
     - -0.16, -5.01, -5.43, -5.01
     - 5.434
     - 13, 15, 15, 14
     - +0.06, +6.56, +7.39, +5.00
     - 7.393
   * - 3
     - 11, 8, 8, 9
     - -25.96, -24.24, -22.52, -22.44
     - 25.961
     - 14, 11, 11, 12
     - +19.28, +16.61, +19.28, +23.65
     - 23.647
   * - 4
     - 16, 18, 14, 17
     - +1.08, -0.73, +4.99, +3.12
     - 4.990
     - 16, 18, 13, 17
     - -2.90, -2.23, -4.33, -3.31
     - 4.331
   * - 5
     - 23, 23, 22, 19
     - +17.77, +10.78, +17.77, +15.47
     - 17.769
     - 21, 22, 19, 17
     - -16.81, -11.44, -19.91, -17.52
     - 19.908
   * - 6
     - 20, 23, 22, 24
     - +25.12, +29.00, +32.64, +36.35
     - 36.354
     - 17, 19, 18, 20
     - -19.16, -24.42, -24.53, -26.41
     - 26.410
   * - 7
     - 18, 16, 13, 11
     - +5.33, +1.79, +0.10, +0.49
     - 5.333
     - 17, 16, 13, 11
     - -4.50, -2.34, +0.27, +1.02
     - 4.498
   * - 8
     - 9, 11, 12, 10
     - -31.77, -23.37, -25.07, -21.49
     - 31.767
     - 13, 14, 15, 13
     - +25.84, +21.72, +17.90, +21.72
     - 25.840
   * - 9
     - 23, 22, 23, 23
     - +45.81, +42.43, +45.81, +42.43
     - 45.813
     - 17, 16, 17, 18
     - -41.61, -37.96, -41.61, -37.96
     - 41.610
   * - 10
     - 20, 19, 19, 18
     - +9.71, +7.85, +8.50, +6.43
     - 9.713
     - 19, 18, 18, 17
     - -9.39, -7.26, -7.47, -8.66
     - 9.394
   * - 11
     - 13, 10, 14, 14
     - -10.55, -13.80, -3.77, -8.50
     - 13.802
     - 14, 12, 14, 15
     - +7.06, +15.64, +4.27, +6.47
     - 15.638
   * - 12
     - 17, 14, 16, 14
     - +16.91, +6.11, +10.79, +10.30
     - 16.913
     - 15, 13, 15, 13
     - -14.14, -11.96, -11.18, -10.75
     - 14.143
   * - 13
     - 15, 13, 14, 13
     - -7.53, -7.06, -6.46, -7.06
     - 7.533
     - 16, 14, 15, 14
     - +8.47, +7.98, +7.20, +7.98
     - 8.474
   * - 14
     - 8, 10, 13, 13
     - -16.44, -8.86, -9.39, -4.71
     - 16.439
     - 10, 11, 14, 13
     - +10.61, +8.62, +2.85, -0.84
     - 10.611
   * - 15
     - 20, 18, 18, 18
     - +16.63, +8.73, +12.02, +20.28
     - 20.279
     - 18, 17, 16, 16
     - -14.11, -9.25, -10.92, -10.56
     - 14.109
   * - 16
     - 11, 14, 13, 14
     - -17.97, -16.20, -14.33, -14.71
     - 17.971
     - 13, 16, 15, 16
     - +12.82, +15.36, +17.66, +15.36
     - 17.664

Trimmed at -40 C and measured at 125 C, 11 of 16 samples exceed 12 mV and
the worst is 45.8 mV (sample 9). Trimmed at 125 C and measured at -40 C, 9 of
16 exceed it and the worst is 41.6 mV (sample 9 again). At the end where
they were trimmed the same samples gave 1.5 to 4.3 mV at -40 C and 1.9 to
5.7 mV at 125 C. Over the 64 slicers the residual at 125 C follows 3.8 mV a
code times (code - 15), with a correlation of 0.90, as in the record below;
the codes found at 125 C lie 6 codes lower to 4 codes higher than those found
at -40 C (9 of 64 equal), and the residual at -40 C follows -4.0 mV a code
from code 15, with a correlation of -0.62. In both directions the residual
at the other end grows with the code's distance from 15, so the correction
that a code makes differs between the two ends, and the S5 case stays open
both ways. The run took 31.9 CPU minutes: 40 to 57 CPU
seconds a sample for the search at -40 C, 29 to 43 at 125 C, and 10 to 28
for each residual at the other end.

The record below comes from ``make trim-s5 TRIM_JOBS=4`` on seeds 1 to 16,
trimmed at -40 C only, before the bench had the rounding step, with the clock
tree before its offset lines and the channel ladder.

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

Offsets before trim against the reach at ss_cold
------------------------------------------------

``make trim-ss-cold`` runs the bench's 16 samples at ss_cold (slow process,
1.14 V, -40 C), where the trim reaches least. The slicer bench gives each
slicer's threshold at codes 0 and 31 there with the other slicers waiting at
16 (slicer trim-span note), and an offset before trim can be cancelled only
while it lies inside those ends, with some room for the rounding step.

The first run of ``make trim-ss-cold TRIM_JOBS=2`` did not give figures.
Its search read 6 to 10 of each sample's 24 decisions with under 0.3 V on
the latch, and its ramp deck found only one ck_do edge on the zero line, so
11 of the 12 samples that had finished stopped with an error, because the
bench's read times are set for tt (trim bench ss_cold read-time note). The
offsets before trim at ss_cold are therefore not measured yet.

The reach at ss_cold from the slicer bench (schematic, ``signoff sim
signoff/lane.toml slicer --corner ss_cold``), as the thresholds at codes 0
and 31 with the other slicers waiting at 16, is -80.4 and +86.6 mV for de
and do and -86.6 and +86.6 mV for ee and eo, each to about 3 mV. At tt the worst
offset before trim is 55.5 mV (sample 5, table above), well inside that
reach, but the offsets before trim at ss_cold and the front end's own offset
there, which the redesign of ``rx_front_end`` in progress aims to lower, have
to be measured with the bench itself once its read times follow each
corner's slicer clock.

Planted fault
-------------

``tests/faults/slicer_trim_order.patch`` wires the trim code to slicer_trim's
capacitors in reversed order, so bit 0 switches the largest capacitors. Code
15 then switches 30 units and code 16 one, so the threshold falls by about
29 steps from code 15 to 16. The fault is held in ``signoff/lane.toml`` to
the slicer bench's ``trim_mid_step`` row, which runs at every corner at a
small part of the trim bench's cost (see the slicer trim-span note for the
deck and its figures with and without the fault).

The search no longer converges on the threshold, and ``offset_residual``
fails too. The trim bench's own record of the fault follows, from before the
kit buffers and the channel's DC resistance. Samples 1 and 2 were run on a copy of the tree with the patch applied and the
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
