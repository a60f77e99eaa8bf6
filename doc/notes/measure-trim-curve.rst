measure: the model's trim curve through the front end
=====================================================

What was seen
-------------

``benches/measure.py`` gave the link model a trim curve of -48.4 mV at code 0
and +51.9 mV at code 31 at tt, about 3.2 mV a code. ``benches/slicer.sp``,
whose even data slicer is driven by the data front end, reads -84.2 and
+68.4 mV there, about 4.9 mV a code. The first measurement bisected eight
slicers at once (codes 0, 1, 2, 4, 8, 16 and 31, and the level slicer), each
fed from its own pair of sources through the front end's output resistance
(475 ohm) and capacitance (113.6 fF), and built the curve by superposition of
the bits.

Cause
-----

The front end's source impedance is not the cause. Two differences in the
slicers' surroundings are.

The first is the shared ``ref``. The eight slicers hung on one level DAC, and
the seven data slicers' threshold pairs all took their gates from its ``ref``
output. A StrongARM that fires pulls its pairs' gates down through their gate
capacitance: with one slicer on it, ``ref`` fell from 0.896 V to about 0.80 V
during the decision at tt. The capacitor trim works against the current that
each integration node carries, and the threshold pair's current is part of
it, so a sagging ``ref`` shrinks the trim's step referred to the input. The
runs below show the step growing as fewer slicers share one ``ref``, from
3.2 mV a code with seven to 4.4 mV with one. In the lane only de and do sit on
``ref``, and they fire on opposite clock edges.

The second is the partner slicer. In the lane, and in the slicer deck, ee
fires on the same edge as de from the same front-end output. At level code 32
its input lies far below its own threshold, so it decides 0, and its kick
pushes ``dp - dn`` up while de integrates (the kick opposes the input less the
threshold, lane eye-dip note). de then decides 1 at a lower input. Clocking ee
moved de's threshold by -15.3 mV at code 0, -9.5 mV at code 16 and -1.6 mV at
code 31, more the further the input lay below ee's threshold.

Runs
----

Each row was bisected at tt on the schematic, one decision a step from the
operating point, with the clock edge 150 ps after the start and the latch
read 500 ps after it. The rows with sources used 10 steps over +/-120 mV at
the slicer, and the rows through the front end 9 steps over +/-0.8 V of line
differential (about 0.5 mV at the slicer).

.. list-table:: Thresholds at the slicer input (mV)
   :header-rows: 1

   * - Slicers and their source
     - Code 0
     - Code 16
     - Code 31
   * - Eight slicers on one level DAC, sources through 475 ohm and 113.6 fF
       (the first measurement)
     - -48.4
     - +3.2
     - +51.0 (+51.9 by superposition)
   * - Three slicers on one level DAC, the same sources
     - -54.5
     - +4.1
     - +58.5
   * - The same with 1 ohm or 2 kohm in place of 475 ohm
     - -54.0, -54.5
     - +4.1, +4.1
     - +58.0, +58.5
   * - One slicer per level DAC, the same sources
     - -66.0
     - +5.5
     - +71.4
   * - ``rx_data`` with 475 ohm sources in place of the front end, ee resting
     - -68.1
     -
     - +73.0
   * - The same with ee clocked with de
     - -87.8
     -
     - +70.2
   * - ``rx_data`` through the front end, ee resting
     - -67.9
     - +5.0
     - +71.6
   * - ``rx_data`` through the front end, ee clocked with de (the slicer deck's
       conditions)
     - -83.2
     - -4.5
     - +70.0
   * - ``benches/slicer.sp``
     - -84.2
     -
     - +68.4

In the eight-slicer deck, three slicers held in precharge beside each
measured one, on its inputs and on ``ref`` or the level outputs, moved its
threshold by 0.2 mV at most.

Fix
---

``threshold()`` now measures the even data slicer in the slicer deck's
conditions. A bench source at ``mid`` and 50 ohm a side drives the line
through the pads at both ends and the channel's DC resistance (4.75 ohm a
line). The channel's coupled inductors are left out, because they leave every
operating point after a transient off its DC solution (trim bench
operating-point note). The data front end feeds ``rx_data`` with its four
slicers and the level DAC at code 32, de and ee are clocked together from
rest, do and eo stay in precharge, both data slicers take the code and the
error slicers code 16. Codes 0 and 31 are bisected one after the other, 8
steps each over 200 mV at the slicer input, and each threshold is the middle
of the last bracket as read at the slicer inputs. The curve between them is a
straight line, because the trim's capacitance difference is (code - 15) times
2.1 fF. At tt, eleven codes from 4 to 28 bisected one by one in the same
deck lay within 1.3 mV of the line. Two bisections of code 16 over different
windows differed by 0.6 mV.

Each step of the front-end deck costs about 1.1 CPU seconds, most of it in the
operating point, and a deck with two copies of the data path cost nearly four
times one copy. The codes are therefore searched in turn in one copy.

``decision_lag()`` still times a step on slicers driven from sources through
the front end's output impedance, because the lag wants a fast, clean edge.
It now bisects its own slicers' threshold at code 16 first, in the same deck,
and centres the step on it. Before, it took code 16's threshold from the
eight-slicer deck, about 1.4 mV from its own at tt, so the rising and the
falling step each crossed the wrong level and their lags disagreed. The level
slicer joined that deck, so the threshold pair's gain is taken against the
same deck's code 16.

The first measurement's lags below come from the model bench at tt and
ss_hot, and from its two decks run on their own at ss_cold and ff_cold.

.. list-table:: Decision lag, rising and falling step (ps)
   :header-rows: 1

   * - Corner
     - Step centred on the eight-slicer code 16
     - Step centred on its own code 16
   * - tt
     - 40.5, 77.9 (mean 59.2)
     - 60.8, 59.8 (mean 60.3)
   * - ss_hot
     - 54.1, 117.2 (85.6)
     - 88.0, 85.2 (86.6)
   * - ss_cold
     - 88.1, 112.8 (100.5)
     - 98.7, 100.2 (99.4)
   * - ff_cold
     - 13.3, 62.8 (38.1)
     - 45.2, 38.8 (42.0)

Results
-------

Schematic, ``signoff sim signoff/lane.toml model --corner CORNER`` against
``signoff sim signoff/lane.toml slicer --corner CORNER`` (the model bench's
``trim_code0_mv`` and ``trim_code31_mv`` against the slicer deck's
``threshold_code0_mv`` and ``threshold_code31_mv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, model / slicer deck (mV)
     - Code 31, model / slicer deck (mV)
     - Model's step (mV a code)
   * - tt
     - -83.7 / -84.2 (0.6 %)
     - +69.6 / +68.4 (1.7 %)
     - 4.95
   * - ss_hot
     - -71.2 / -72.7 (2.0 %)
     - +62.3 / +62.8 (0.8 %)
     - 4.31
   * - ss_cold
     - -64.6 / -66.5 (2.9 %)
     - +53.4 / +52.6 (1.4 %)
     - 3.81
   * - ff_cold
     - -99.5 / -102.8 (3.1 %)
     - +81.6 / +80.8 (1.0 %)
     - 5.84

In these four runs ``threshold()`` took 25.2 to 30.9 CPU seconds and
``decision_lag()`` 18.0 to 19.2, with the machine shared, and an earlier run
at tt took 20.7 and 13.3. The first measurement took 24.6 and 7.1 at tt, and
30.5 and 6.5 at ss_hot. The lag's deck now takes 19 decisions in place of 9,
10 of them for its own threshold.

The model's figures in these runs were a jitter tolerance of 0.345, 0.235,
0.35 and 0.27 UIpp at tt, ss_hot, ss_cold and ff_cold (the row holds at the
two slow corners), 44 words to wake at every corner, and a level margin of
38, 43, 36 and 38 codes. With the first measurement the same tree gave 0.365
UIpp, 44 words and 39 codes at tt, and 0.30 UIpp, 44 words and 43 codes at
ss_hot.

The jitter tolerance at ss_hot therefore misses its 0.3 UIpp row in this
run. The model's bisection over the amplitude is what moves. With the first
measurement's parameter file, taking the new trim curve alone, the new
decision lag alone (1 ps later) or the new level curve alone (at most 0.23 mV
higher) each gave 0.235 UIpp, because 0.24 UIpp then read an error rate of
4e-7 to 5e-6 where it had read 2e-17. The miss comes from the fragility that
the pending list's jitter-tolerance finding describes, not from the trim curve
as such.
