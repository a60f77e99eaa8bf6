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
and c otherwise. With Gaussian noise at the slicer input, the expected counts
are 64 Phi(-t / sigma), with t the threshold and sigma the noise, and their
sum exceeds 64 exactly when the threshold at c + 1 lies nearer zero than the
threshold at c, so for expected counts the rule picks the nearer threshold.
The logic's 64-decision votes move the code only where the threshold at c + 1
lies within about two noise sigma of zero: where the threshold at c lies more
than about three sigma below zero, its vote is 64, and the code moves only if
at least one of the 64 decisions at c + 1 is 1. With about 0.9 mV of noise and
a step of about 7.5 mV, most codes therefore keep the truncation, and the
residual can come close to one trim step below zero. For example, with 0.93 mV
of noise, t(c) = -5.0 mV and t(c + 1) = +2.5 mV, the expected counts are 64.0
and 0.23 and pick c + 1, but the vote at c + 1 is 0 in about four votes of
five ((1 - 0.0036)^64 = 0.79), and the logic then keeps c and its -5.0 mV. A
slicer that ends at 0 or 31 and fails the density check is out of range. The
level code is 0 throughout, and code 15 puts equal capacitance on both
integration nodes.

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

Every deck finds its operating point with ``.option noopiter gminsteps=0
rshunt=1e9``, the options of the lane deck. ngspice then skips the plain
Newton attempt and gmin stepping and steps the sources, with 1 Gohm from
every node to ground. With the resized front end (rx_front_end offset note),
gmin stepping and then source stepping without the shunt failed on 4 of the
16 samples at ss_cold (trim bench ss_cold operating-point note). The shunt
lies far above every impedance in the data path, and the search, the ramps
and the noise run all carry it, so the codes and residuals are read on one
circuit.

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
the front end's own noise run. The noise is 0.91 to 0.97 mV rms at tt in the
run below. With the front end before its resize it was about 1.5 mV rms, and
on sample 1 the bench gave 1.503 mV against the front end's own 1.506 mV. Each
vote's expected ones are 64 Phi(-t / sigma), with t the threshold and sigma
the noise, and the rule above then gives the final code. Thresholds mirrored
about zero fill exactly one vote between them and keep c, as a tie of counts
does. The sum of the two expected votes exceeds 64 exactly when t(c) +
t(c + 1) < 0, so the noise sets only the printed votes, never the final code.
The bench's final codes and residuals are therefore those of an exact
rounding, not those of the logic's counts, which with a step several times the
noise keep c more often (see the rounding step above). Where the logic's
search ends at the bench's code c, its final code is c or c + 1, so its
residual is one of the two that the bench prints, at the codes found or at the
final codes. The search deck keeps c for a slicer that has been searched, so a
slicer searched later sees its neighbour at c, not at its rounded code.

The offsets are measured in a second deck, in which a bench source at mid
(VDD/2) and 50 ohm a side stands for the SST. The mismatch of a sample is
drawn in instance order, so both decks list the shared devices in the same
order, and the bench checks that the bias cell and the level DAC read the same
in both, within 0.1 mV. A different draw moves them by millivolts, and the
operating point's source stepping leaves them up to about 12 uV apart on the
same draw (trim bench ss_cold operating-point note). The line's levels below
are given at the slicer inputs for a nominal gain of 0.17 from the source, and
every figure uses the differential that is read at the slicer inputs 50 ps
before each of a slicer's clock edges. The line is held at zero for 3.05 ns,
and each slicer's reading at its second edge is its zero reading. The line
then rises with the found codes from -10.5 mV at 1.5 mV a clock period, and at
8 mV a period above +14 mV. Every trim then moves one code up (31 stays) and
the line rises again from -3 mV at the same rates, since the search decided 0
at code c + 1 and the threshold one code up therefore lies above zero in the
search's conditions. The ramp's first counted edges come a period after its
start, at -1.5 and 0 mV, so a slicer whose threshold one code up lies below
zero in the ramp deck starts the ramp again from -26 mV (samples 6, 8 and 16
at tt below). The trims then move to code 15 and the line rises at 8 mV a
period from 10 mV below the lowest offset that the codes allow for, taken as 2
or 12 mV a code from code 15, whichever is lower. Each move of the line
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

Schematic, typical corner, 1.2 V, 27 C, mismatch seeds 1 to 16, with the
resized front end (rx_front_end offset note), from ``signoff sim
signoff/lane.toml trim --corner tt --samples 16 -j 3 --out build/pre_trim16``
(three samples at a time, with other jobs loading the machine to a load
average of about 8 on its 8 cores). The residual is the flip less the zero
line's reading, so a negative value is a threshold below the zero line. The
final codes are those of the bench's rounding step, which takes each vote as
its expected count.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes found, de, do, ee, eo
     - Final codes
     - Residual at the codes found (mV)
     - Residual at the final codes (mV)
     - Offset before trim (mV)
     - truncated_residual_mv
     - residual_mv
     - before_mv
     - CPU (min)
   * - 1
     - 17, 15, 14, 15
     - 17, 16, 14, 15
     - -4.09, -8.48, -4.09, -3.28
     - -4.09, +0.59, -4.09, -3.28
     - -23.07, -8.67, +3.86, -8.67
     - 8.476
     - 4.092
     - 23.072
     - 0.94
   * - 2
     - 13, 13, 11, 14
     - 13, 14, 12, 15
     - +0.34, -3.62, -5.74, -3.62
     - +0.34, +3.43, +2.98 (overlap 1.63), +3.43
     - +13.35, +8.79, +22.07, -1.10
     - 5.741
     - 3.434
     - 22.074
     - 0.98
   * - 3
     - 17, 17, 15, 17
     - 17, 17, 15, 17
     - -1.11, -0.25, -1.11, -1.68
     - -1.11, -0.25, -1.11, -1.68
     - -14.79, -19.66, -5.13, -19.66
     - 1.679
     - 1.679
     - 19.660
     - 1.00
   * - 4
     - 14, 15, 12, 15
     - 14, 15, 13, 16
     - -1.18, -5.18, -7.78, -5.18
     - -1.18, -5.18, +1.32, +3.58 (overlap 1.69)
     - +4.95, -7.65, +13.25, -7.65
     - 7.782
     - 5.184
     - 13.249
     - 1.12
   * - 5
     - 17, 16, 17, 16
     - 18, 16, 17, 16
     - -6.18, -3.55, -2.73, -3.55
     - +1.41, -3.55, -2.73, -3.55
     - -25.75, -9.49, -14.42, -9.49
     - 6.177
     - 3.546
     - 25.745
     - 0.90
   * - 6
     - 14, 14, 14, 17
     - 15, 15, 15, 18
     - -4.38, -3.50, -8.05, -7.01
     - +2.63, +3.29, -1.94, +1.84
     - +4.46, +0.06, -4.48, -18.97
     - 8.046
     - 3.286
     - 18.974
     - 1.14
   * - 7
     - 15, 15, 15, 14
     - 16, 15, 15, 14
     - -4.10, -1.91, -2.52, -3.35
     - +3.04, -1.91, -2.52, -3.35
     - -3.39, +1.04, -3.39, +1.04
     - 4.100
     - 3.354
     - 3.390
     - 1.01
   * - 8
     - 15, 16, 13, 14
     - 16, 16, 14, 14
     - -5.59, -1.94, -9.71, -3.50
     - +4.10, -1.94, -3.24, -3.50
     - -6.91, -10.99, +0.93, +4.64
     - 9.712
     - 4.098
     - 10.991
     - 1.26
   * - 9
     - 14, 15, 14, 17
     - 15, 16, 15, 18
     - -5.71, -3.47, -7.66, -3.47
     - +1.43, +3.42, -0.29, +3.42
     - +4.22, +0.05, -4.33, -18.38
     - 7.661
     - 3.416
     - 18.381
     - 0.92
   * - 10
     - 12, 15, 14, 15
     - 13, 15, 15, 16
     - -5.98, -3.74, -5.98, -5.17
     - +1.49, -3.74, +1.49, +2.47
     - +13.57, -7.78, -3.36, -7.66
     - 5.984
     - 3.738
     - 13.570
     - 1.04
   * - 11
     - 14, 16, 17, 17
     - 15, 17, 18, 18
     - -4.26, -6.54, -5.74, -4.87
     - +2.74, +0.58, +2.74, +3.52
     - +3.93, -18.20, -23.31, -17.94
     - 6.544
     - 3.523
     - 23.312
     - 0.96
   * - 12
     - 11, 15, 13, 14
     - 12, 15, 14, 15
     - -5.68, -1.95, -7.56, -5.04
     - +1.31, -1.95, -0.41, +1.81
     - +19.60, -3.22, +1.75, -3.22
     - 7.564
     - 1.951
     - 19.604
     - 1.05
   * - 13
     - 16, 13, 16, 12
     - 16, 13, 17, 12
     - -2.77, +1.24, -4.29 (overlap 1.65), -3.11
     - -2.77, +1.24, +2.43, -3.11
     - -11.20, +11.84, -11.20, +20.03
     - 4.288
     - 3.112
     - 20.026
     - 1.11
   * - 14
     - 14, 14, 14, 15
     - 14, 14, 15, 15
     - -2.38, -1.90, -5.88, -1.90
     - -2.38, -1.90, +1.37, -1.90
     - +5.04, +0.99, +5.04, +0.99
     - 5.875
     - 2.377
     - 5.038
     - 1.16
   * - 15
     - 12, 14, 12, 16
     - 13, 15, 12, 16
     - -7.66, -6.69, -2.62, -0.38
     - +1.10, +0.40, -2.62, -0.38
     - +16.12, +3.30, +16.01, -5.85
     - 7.659
     - 2.623
     - 16.118
     - 0.98
   * - 16
     - 15, 18, 15, 17
     - 15, 19, 15, 17
     - -4.10, -8.46, -2.53, -1.79
     - -4.10, -1.06, -2.53, -1.79
     - -7.81, -30.51, -7.81, -20.76
     - 8.455
     - 4.104
     - 30.509
     - 1.23

At the codes found, 62 of the 64 residuals lie below zero, their mean is
-4.15 mV and the worst is 9.71 mV (sample 8, ee). The rounding step moved 33
of the 64 slicers one code up. At the final codes 34 of the 64 residuals lie
below zero, their mean is -0.25 mV, they range from -5.18 to +4.10 mV, and the
worst ``residual_mv`` is 5.18 mV (sample 4, do), so ``offset_residual`` is met
on all 16 samples with 6.8 mV to spare. These final codes come from expected
votes; a slicer whose logic keeps the code found has its residual at the codes
found, at worst 9.71 mV here, which also meets ``offset_residual``. The noise
at the slicer inputs was 0.91 to 0.97 mV rms. The slicer clocks fell 0.219 to
0.241 ns after their source crossings, and every decision had at least 0.3 V
on the latch when read.

The worst ``before_mv`` is 30.5 mV on sample 16 (do), so no sample exceeds
the stretch row's 40 mV. Over the 64 slicers the offsets before trim range
from -30.51 to +22.07 mV, with a mean of -3.52 mV and 11.9 mV sigma. The ramp
one code up started again from -26 mV on samples 6, 8 and 16, and the ramp
before trim from -50 mV on samples 4, 7, 10 and 14 and from -62 mV on
sample 8. No slicer ended out of range.

The table that this page gave before came from ``signoff sim
signoff/lane.toml trim --corner tt --samples 16 -j 2 --out
build/sim_trim16b``, with the front end before its resize and decks without
``gminsteps=0 rshunt=1e9``. Its worst ``residual_mv`` was 4.12 mV
(sample 4, ee), its worst ``before_mv`` 55.3 mV (sample 5), and 4 of its 16
samples exceeded 40 mV (samples 3, 5, 6 and 9, at 41.6, 55.3, 49.8 and
43.6 mV). The noise at the slicer inputs was 1.42 to 1.55 mV rms.

That run was also compared with the same bench and front end with the fixed
read 0.64 ns after the crossing and the 2.05 ns zero line. The codes found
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

Schematic, slow corner at -40 C and 1.14 V, mismatch seeds 1 to 16, with the
resized front end, from ``make trim-ss-cold TRIM_JOBS=2`` (``signoff sim
signoff/lane.toml trim --corner ss_cold --samples 16 -j 2 --out
build/trim_ss_cold``). The slicer clocks fell 0.291 to 0.312 ns after their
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
     - CPU (min)
   * - 1
     - 18, 15, 14, 15
     - 18, 16, 15, 15
     - +0.43, -3.61, -3.84, -0.69
     - +0.43, +3.07, +2.66, -0.69
     - -16.16, -4.68, -0.67, -4.68
     - 3.075
     - 16.158
     - 1.07
   * - 2
     - 12, 13, 11, 13
     - 12, 13, 12, 13
     - -1.96, +0.82, -4.89, -2.31
     - -1.96, +0.82, +0.50, -2.31
     - +14.14, +10.76, +14.14, +10.53
     - 2.313
     - 14.136
     - 1.08
   * - 3
     - 17, 16, 14, 17
     - 17, 17, 15, 17
     - -1.09, -3.94, -4.35, -2.33
     - -1.09, +1.63, +2.96, -2.33
     - -14.11, -10.27, +3.36, -10.27
     - 2.958
     - 14.110
     - 1.03
   * - 4
     - 13, 15, 12, 15
     - 13, 16, 13, 16
     - -1.20, -3.51, -4.40, -3.51
     - -1.20, +1.81, +0.98, +1.81
     - +10.96, -1.99, +10.96, -1.99
     - 1.806
     - 10.960
     - 1.01
   * - 5
     - 19, 17, 18, 17
     - 19, 17, 18, 17
     - +0.01, +0.78, +0.01, -0.83
     - +0.01, +0.78, +0.01, -0.83
     - -22.54, -9.32, -22.54, -18.22
     - 0.833
     - 22.535
     - 0.99
   * - 6
     - 14, 13, 15, 18
     - 15, 14, 15, 18
     - -2.83, -3.57, -1.28, -0.95
     - +2.66, +0.43, -1.28, -0.95
     - -0.56, +3.59, -0.56, -22.47
     - 2.660
     - 22.468
     - 1.02
   * - 7
     - 15, 14, 15, 14
     - 15, 15, 15, 14
     - -0.94, -4.85, -0.94, -1.85
     - -0.94, +2.13, -0.94, -1.85
     - -6.71, -1.89, +2.41, +6.98
     - 2.131
     - 6.981
     - 0.99
   * - 8
     - 14, 16, 14, 14
     - 15, 16, 14, 14
     - -5.54, -2.09, +0.36, -0.58
     - -0.39, -2.09, +0.36, -0.58
     - -1.32, -5.53, +6.80, +2.61
     - 2.088
     - 6.800
     - 1.15
   * - 9
     - 14, 15, 14, 17
     - 14, 15, 14, 17
     - -1.01, -0.50, -2.73, +0.81
     - -1.01, -0.50, -2.73, +0.81
     - +3.36, -0.95, +3.36, -9.22
     - 2.730
     - 9.224
     - 1.14
   * - 10
     - 12, 14, 14, 15
     - 12, 15, 14, 15
     - +0.17, -4.41, -1.56, +0.50
     - +0.17, +1.34, -1.56, +0.50
     - +20.10, -2.79, +2.69, -2.79
     - 1.555
     - 20.097
     - 1.06
   * - 11
     - 13, 16, 17, 18
     - 14, 17, 17, 18
     - -3.90, -3.51, +0.32, +0.92
     - +1.27, +1.70, +0.32, +0.92
     - +7.26, -12.67, -8.54, -12.67
     - 1.704
     - 12.674
     - 1.07
   * - 12
     - 11, 15, 13, 14
     - 11, 15, 14, 14
     - +0.57, -0.64, -4.12, -1.94
     - +0.57, -0.64, +1.17, -1.94
     - +18.70, -1.83, +2.62, +6.57
     - 1.937
     - 18.704
     - 1.09
   * - 13
     - 15, 12, 15, 11
     - 16, 12, 16, 11
     - -6.98, -0.64, -5.44, -1.84
     - +1.10, -0.64, -0.12, -1.84
     - -4.29, +15.32, -4.29, +22.77
     - 1.839
     - 22.767
     - 1.09
   * - 14
     - 13, 14, 14, 14
     - 14, 14, 15, 15
     - -4.29, -0.69, -2.89, -3.81
     - +2.52, -0.69, +2.52, +1.54
     - +4.41, +8.43, +4.41, -0.16
     - 2.518
     - 8.429
     - 1.05
   * - 15
     - 12, 14, 12, 15
     - 12, 15, 12, 16
     - -0.98, -4.05, -0.98, -5.40
     - -0.98, +1.11, -0.98, +1.11
     - +11.33, -1.10, +11.33, -1.10
     - 1.109
     - 11.334
     - 1.04
   * - 16
     - 14, 19, 14, 17
     - 15, 19, 15, 17
     - -2.85, -0.36, -4.08, -1.57
     - +2.53, -0.36, +1.33, -1.57
     - +3.50, -23.96, +3.50, -16.11
     - 2.527
     - 23.961
     - 0.96

All 16 samples ran to the end and meet ``offset_residual``, with a worst
``residual_mv`` of 3.075 mV (sample 1, do). At the final codes 29 of the 64
residuals lie below zero, their mean is +0.17 mV and they range from -2.73 to
+3.07 mV. At the codes found the worst residual is 6.98 mV (sample 13, de),
and 12 of the 64 residuals lie above zero, by up to 0.92 mV (sample 11, eo),
so at this corner the search's decisions and the ramps' thresholds differ by
up to 0.92 mV, under one ramp step. The rounding step moved 25 of the 64
slicers one code up. No search ended out of range, and the ramp one code up
did not start again. The ramp before trim started again from -50 mV on samples
13 and 15. The noise at the slicer inputs was 0.82 to 0.89 mV rms.

Fifteen of the 16 samples had one to five of their 24 decisions, 37 of 384
in all, with under 0.3 V on the latch when read. ``before_mv`` is at most
23.96 mV (sample 16, do), so no sample exceeds the stretch row's 40 mV. Over
the 64 slicers the offsets before trim range from -23.96 to +22.77 mV, with
10.6 mV sigma. The 16 samples took 16.8 CPU minutes, 0.96 to 1.15 a sample.

The table that this page gave before came from ``make trim-ss-cold`` with the
front end before its resize and decks without ``gminsteps=0 rshunt=1e9``.
Its worst ``residual_mv`` was 3.18 mV (sample 5, ee), its worst
``before_mv`` 54.8 mV (sample 6), and 5 of its 16 samples exceeded 40 mV
(samples 3, 5, 6, 9 and 14, at 40.1, 51.2, 54.8, 47.4 and 41.5 mV). The noise
at the slicer inputs was 1.10 to 1.23 mV rms. In that run 34 of 384
decisions, on 14 samples, had under 0.3 V on the latch. On sample 1 the
latch took up to 0.48 ns of the 0.49 ns evaluate phase to reach 90% of the
supply, so these are near ties that the slicer does not resolve within its
evaluate phase, and the bench takes the latch's sign.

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
ramps 98 and 94) against 49 and 59 for the bench. Every figure in this
section comes from the front end before its resize, and the bench's figures
come from its earlier fixed read, 0.64 ns after the crossing, and its 2.05 ns
zero line.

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

The runs in this section had the front end before its resize. The two
slicers that share a clock edge (de with ee, do with eo) move each other's
thresholds through the front end's output, which all four slicers load.
Slicers that wait at code 0 decide 1 on every edge and disturb the search of
the others, so the calibration holds them at code 10000 (offset_calibration
waiting-code note). On sample 1 the same bench with slicers waiting at code 0
ends with do at code 15 and a residual of -12.87 mV, and with slicers waiting
at code 10000 do ends at code 16 and -3.62 mV.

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

The bench is in ``signoff/lane.toml``. In the run at tt above, with the
resized front end, the bench gave 0.90 to 1.26 CPU minutes a sample in its
``trim: N CPU minutes`` lines, 1.05 on average and 16.8 for the 16 samples.
Of this, 3.3 to 5.5 CPU seconds went to the short run that measures the
slicer clocks' lags, 24.4 to 29.8 to the search deck and 23.9 to 44.4 to the
ramp deck with its noise run. The whole ``signoff sim`` run took 1005.6 s of
user and 7.6 s of system CPU. It ran three samples at a time on a machine
that other jobs loaded to a load average of about 8 on 8 cores, so these
times are not a clean measure. The run at ss_cold gave 0.96 to 1.15 CPU
minutes a sample, 16.8 for the 16 samples.

With the front end before its resize, the 16 samples at tt took 939 CPU
seconds (15.7 CPU minutes) in ``build/sim_trim16b``: 49 to 74 CPU seconds a
sample, 58.7 on average, of which 3.7 to 6.5 for the lag run, 24.0 to 34.6
for the search deck and 17.2 to 39.1 for the ramp deck with its noise run.
The same 16 samples with the fixed read took 730 CPU seconds (12.2 CPU
minutes, 18 to 26 for the search deck and 16 to 41 for the ramp deck). The
machine was shared with other jobs, at a load average of about 4 on 8 cores
for the first of these runs and about 7 for the second, and on it the same
deck's CPU time varied by up to 40% from one run to the next (a 10 ns copy of
the ramp deck took 10.0 and 6.1 CPU seconds). Sample 1,
run once more outside ``signoff`` with one other sample beside it, took 4.8,
24.1 and 23.9 CPU seconds for its three decks, against 25.3 and 22.7 for the
two decks of the fixed read, so the short run is most of what the read times
add.

With the clock tree in its present form the bench before this rework took
3.9 CPU minutes a sample (search 82 to 83 CPU seconds, thresholds 142), and
it did not run to the end (trim bench clock-tree note). Earlier, with the
tree before its offset lines, it took 112 to 128 CPU seconds a sample.

With the front end before its resize and without ``gminsteps=0 rshunt=1e9``,
each deck took about 2.6 CPU seconds to read and solve its operating point.
Where the time went, from 10 ns copies of the search deck of sample 1 at tt
with that front end, run one after the other:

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

Schematic, typical process, 1.2 V, mismatch seeds 1 to 16, with the resized
front end and the bench as above, from ``make trim-s5 TRIM_JOBS=2`` (runs in
``build/trim_s5_cold_codes``, ``build/trim_s5_cold_residual``,
``build/trim_s5_hot_codes`` and ``build/trim_s5_hot_residual``). The codes
are the final codes of the bench's rounding step from expected votes, at the
end where they were found.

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
     - 18, 16, 15, 15
     - +9.12, -0.34, +6.18, -7.02
     - 9.121
     - 17, 16, 14, 16
     - -5.64, -0.54, -5.64, +5.24
     - 5.636
   * - 2
     - 13, 14, 12, 14
     - -4.40, +2.66, +2.00, -5.17
     - 5.175
     - 14, 14, 12, 15
     - +9.14, +3.95, +0.72 (overlap 1.53), +3.95 (overlap 1.51)
     - 9.144
   * - 3
     - 18, 17, 15, 17
     - +11.30, +1.34, -2.61, -0.29
     - 11.297
     - 17, 17, 15, 17
     - -4.32, -0.36, -1.27, -3.38
     - 4.316
   * - 4
     - 14, 16, 13, 16
     - -2.77, +5.68, -1.16, +4.13
     - 5.685
     - 14, 15, 13, 15
     - +0.28, -5.37, +0.28, -3.68 (overlap 1.64)
     - 5.365
   * - 5
     - 18, 16, 18, 17
     - +5.43, -2.01, +9.98, +7.61
     - 9.979
     - 17, 16, 17, 16
     - -8.05, -3.76, -6.07, -5.40
     - 8.046
   * - 6
     - 14, 14, 15, 18
     - -2.63, -3.22, -1.10, +6.02
     - 6.024
     - 14, 14, 15, 17
     - -2.67, -2.20, -1.17, -9.24
     - 9.241
   * - 7
     - 16, 15, 15, 15
     - +3.67, -1.85, -2.53, +5.76
     - 5.757
     - 15, 15, 15, 14
     - -4.22, -2.03, -4.22, -4.91
     - 4.906
   * - 8
     - 15, 16, 14, 14
     - -9.99, -0.35, -2.49, -5.04
     - 9.992
     - 16, 16, 14, 15
     - +6.04 (overlap 1.27), -1.89, -2.31, +6.62 (overlap 1.72)
     - 6.623
   * - 9
     - 15, 16, 15, 17
     - +2.02, +4.08, -1.00, -1.74
     - 4.080
     - 15, 15, 15, 17
     - +1.72 (overlap 1.47), -1.83 (overlap 1.50), -0.83, -1.83
     - 1.830
   * - 10
     - 12, 15, 15, 15
     - -10.66, -7.40, +2.07, -9.57
     - 10.662
     - 13, 16, 15, 16
     - +4.85, +6.92 (overlap 1.54), +1.79 (overlap 1.59), +4.12
     - 6.922
   * - 11
     - 14, 17, 18, 18
     - -8.05, +1.16, +3.24, +4.06
     - 8.052
     - 15, 17, 17, 17
     - +4.38, -0.49, -4.15, -4.86 (overlap 1.62)
     - 4.863
   * - 12
     - 12, 15, 14, 15
     - -2.64, -3.39, +0.39, +2.53
     - 3.386
     - 12, 15, 14, 15
     - +1.43, -0.38, -1.27, +1.00
     - 1.427
   * - 13
     - 16, 12, 16, 12
     - -1.08, -8.75, -7.77, -6.71
     - 8.749
     - 16, 13, 17, 13
     - -1.27, +2.36, +4.33 (overlap 1.44), +8.11
     - 8.106
   * - 14
     - 14, 14, 15, 15
     - -5.92, -3.73, +2.04, -2.00
     - 5.918
     - 15, 15, 15, 15
     - +4.81, +6.68 (overlap 1.51), +1.78, -2.09
     - 6.682
   * - 15
     - 13, 15, 12, 16
     - -1.13, +2.73, -1.13, -0.14
     - 2.728
     - 13, 15, 12, 16
     - +1.51 (overlap 1.45), -0.40, -1.00, -0.40
     - 1.507
   * - 16
     - 15, 19, 15, 17
     - -7.61, -1.90, -3.90, -1.90
     - 7.612
     - 16, 19, 15, 17
     - +8.57 (overlap 1.44), +1.00, -2.51, -1.82
     - 8.572

Trimmed at -40 C and measured at 125 C, none of the 16 samples exceeds
12 mV, and the worst is 11.30 mV (sample 3, de). Trimmed at 125 C and
measured at -40 C, none exceeds it either, and the worst is 9.24 mV
(sample 6, eo). At the end where they were trimmed the same samples gave
1.99 to 4.22 mV at -40 C and 1.82 to 4.09 mV at 125 C. The codes found at
125 C lie within one code of those found at -40 C (35 of 64 equal, 15 one
code higher and 14 one code lower). A least-squares line over the 64
slicers, against the code of the end where it was found, gives the residual
at 125 C as 1.6 mV a code times (code - 15) - 1.0 mV, with a correlation of
0.55, and the residual at -40 C as -0.75 mV a code times (code - 15), with a
correlation of -0.26. The residual at the other end therefore still grows
with the code's distance from 15 when the codes are found at -40 C, but at
less than half the slope of the run with the front end before its resize
(below). On these 16 samples at the typical process both directions stay
within the 12 mV of ``offset_residual``. The resized front end's own drift
from -40 to 125 C is 2.38 mV sigma (rx_front_end offset note). The ramp one
code up started again from -26 mV on samples 8, 12, 14 and 15 of the search
at -40 C, and one decision of that search (sample 11) had under 0.3 V on the
latch when read. By the bench's ``trim: N CPU minutes`` lines the run took
38.3 CPU minutes: 0.83 to 1.27 CPU minutes a sample for the search at
-40 C, 0.64 to 0.98 at 125 C, and 0.17 to 0.41 for each residual at the
other end.

The table that this page gave before came from the same ``make trim-s5
TRIM_JOBS=2`` with the front end before its resize and the bench's earlier
fixed read and 2.05 ns zero line. Trimmed at -40 C and measured at 125 C, 11
of its 16 samples exceeded 12 mV and the worst was 45.8 mV (sample 9).
Trimmed at 125 C and measured at -40 C, 9 of 16 exceeded it and the worst
was 41.6 mV (sample 9 again). Its residual at 125 C followed 3.8 mV a code
times (code - 15), with a correlation of 0.90, and its residual at -40 C
followed -4.0 mV a code from code 15, with a correlation of -0.62. Its codes
found at 125 C lay 6 codes lower to 4 codes higher than those found at
-40 C (9 of 64 equal). In both directions its residual at the other end grew
with the code's distance from 15, so the correction that a code made
differed between the two ends. That run took 31.9 CPU minutes.

The record below comes from ``make trim-s5 TRIM_JOBS=4`` on seeds 1 to 16,
trimmed at -40 C only, before the bench had the rounding step, with the clock
tree before its offset lines, the channel ladder and the front end before its
resize.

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

The first run of ``make trim-ss-cold TRIM_JOBS=2``, with the bench's read
times then set for tt, did not give figures. Its search read 6 to 10 of each
sample's 24 decisions with under 0.3 V on the latch, and its ramp deck found
only one ck_do edge on the zero line, so 11 of the 12 samples that had
finished stopped with an error (trim bench ss_cold read-time note). The bench
now reads each decision on the corner's own slicer clock.

The reach at ss_cold from the slicer bench (schematic, ``signoff sim
signoff/lane.toml slicer --corner ss_cold``, in
``build/pre_slicer_ss_cold.log``), as the thresholds at codes 0 and 31 with
the other slicers waiting at 16, is -78.2 and +85.4 mV for de, -78.0 and +85.4
mV for do, and -84.8 and +85.4 mV for ee and eo. With the resized front end
the offsets before trim at ss_cold (results at ss_cold above) range from
-23.96 to +22.77 mV, with 10.6 mV sigma over the 64 slicers. The one nearest
an end, -23.96 mV on do of sample 16, lies 54 mV inside do's -78.0 mV. No
search ended out of range, and the final codes lie from 11 to 19. At tt the
offsets before trim have 11.9 mV sigma over the 64 slicers, and the worst is
30.5 mV (sample 16, do). The resized front end's own output offset is 4.55 mV
sigma at 27 C, with 2.38 mV sigma of drift from -40 to 125 C, from the
``frontend`` bench's 40 samples at tt (rx_front_end offset note).

Before the resize this page gave the reach at ss_cold from an earlier run of
the slicer bench as -80.4 and +86.6 mV for de and do and -86.6 and +86.6 mV
for ee and eo, each to about 3 mV. With the front end before its resize the
worst offset before trim was 55.3 mV at tt (sample 5) and 54.8 mV at ss_cold
(sample 6).

Planted fault
-------------

``tests/faults/slicer_trim_order.patch`` wires the trim code to slicer_trim's
capacitors in reversed order, so bit 0 switches the largest capacitors. Code
15 then switches 30 units and code 16 one, so the threshold falls by about
29 steps from code 15 to 16. The fault is held in ``signoff/lane.toml`` to
the slicer bench's ``trim_mid_step`` row, which runs at every corner at a
small part of the trim bench's cost (see the slicer trim-span note for the
deck and its figures with and without the fault).

The search no longer converges on the threshold, and ``offset_residual`` fails
too. The trim bench's own record of the fault follows, from before the kit
buffers, the channel's DC resistance and the front end's resize. Samples 1 and
2 were run on a copy of the tree with the patch applied and the rounding step
in the bench (``signoff sim`` with ``--samples 2 -j 1``).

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
