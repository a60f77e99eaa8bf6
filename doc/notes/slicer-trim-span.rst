slicer: trim span (design-review faults R7 and L4)
==================================================

Design review fault R7 found that a capacitor trim sized at tt spans too little
at ss_cold, where the input pair has the least overdrive. The trim here was
sized against ss_cold and is checked by benches/slicer.sp at every corner.

How the span is measured
------------------------

Fault L4 found that the first deck held the inputs at 0.9 V from 300 ohm and
measured each end of the trim from the threshold at code 16, so it never saw
the slicer's systematic offset or the lower common mode of the front end at
ss_cold. The deck now drives the slicers as the lane does:

- the line at its running common mode, 50 ohm per side at VDD/2 (the SST in
  ``mid``), through ``pad_esd`` at both ends of the data pair;
- the channel by its DC resistance, 4.75 ohm a line (the ``channel`` bench
  prints it), so its DC drop is included;
- the data lane's ``rx_front_end`` with the ``bias`` cell, loaded by all four
  slicers, their trims and ``level_dac`` through ``rx_data`` of
  ``top/rx.spice``;
- the even data slicer loaded by its ``rx_deserialiser`` and clocked with the
  even error slicer through kit buffers. The odd slicers rest in precharge.

Both data slicers' trims take the code under test. For codes 0 and 31 the deck
bisects the line differential at which the even data slicer's decision flips,
with one decision on transistors a step and 9 steps a code, and reports the
differential at the slicer inputs there against 0 V (``threshold_code0_mv``,
``threshold_code31_mv``). ``trim_span_mv`` is the smaller of
``threshold_code31_mv`` and ``-threshold_code0_mv``. Each step starts from an
operating point and reads the latch nodes 460 ps after the clock edge.

The ladder itself is left out. With its coupled inductors in the circuit, the
operating point that ngspice finds after a transient lies off the DC solution
(5 mV across an inductor of each section was seen), and the next decision was
made on an input that was still moving.

Results
-------

Schematic, ``signoff sim signoff/lane.toml slicer --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 31 (mV)
     - ``trim_span_mv``
     - First deck's span (mV)
   * - tt
     - -84.2
     - 68.4
     - 68.4
     - 72.1
   * - ss_hot
     - -72.7
     - 62.8
     - 62.8
     - 76.9
   * - ss_cold
     - -66.5
     - 52.6
     - 52.6
     - 68.0
   * - ff_cold
     - -102.8
     - 80.8
     - 80.8
     - 68.4

The span still meets the 40 mV row at every corner. The thresholds are not
centred on zero: at tt the middle of the two ends sits at -7.9 mV, which is
the slicer's systematic offset with the front end in front of it, and code 31
is the smaller end everywhere. The lower front-end common mode at ss_cold cuts
the span there to 52.6 mV, 15 mV below what the first deck showed. The step is
about 4.8 mV at tt (benches/blocks/slicer_trim.sp). The planned 150 fF nodes
would give a finer step and less reach, but a node of about 100 fF already
made clock-to-q at ss_cold 430 ps (see slicer-regeneration.rst), so the nodes
were sized for speed and the trim reach follows from them.

Every slicer and the middle step
--------------------------------

The deck now measures all four slicers. The two slicers of a pair are
clocked together at a 1.5 ns period, de with ee and then do with eo, while
the other pair rests in precharge (slicer bench running-clock note). Each
slicer is bisected at codes 0, 31 and 15 with the other three waiting at 16,
as during calibration, and each pair together at 16, with the level code at
0 as during calibration. The line moves once a period and the search runs
over +/-1.2 V at the source, to 37.5 mV there at the ends of the trim and
4.7 mV at codes 15 and 16 (about 6 and 0.8 mV at the slicer inputs at tt).
``trim_span_mv`` is the smallest of every slicer's ``-threshold`` at code 0
and threshold at code 31. ``trim_mid_step_mv`` is the smallest of every
slicer's threshold at 16 less its threshold at 15, and the project's row
``trim_mid_step`` holds it to at least 2.5 mV, a third of the mean step at tt
(the span over 31 codes, 7.3 mV). At the middle all five bits switch, so a
step there shows a bit that is missing, reversed or out of ratio first, and a
code up must still raise the threshold by a usable part of a step for the
rounding step to centre the residual.

Schematic, ``signoff sim signoff/lane.toml slicer --corner CORNER``, and the
same on a copy of the tree with ``tests/faults/slicer_trim_order.patch``
applied. The CPU is that of the ``signoff sim`` run without and with the
fault, two runs at a time on a machine shared with other jobs.

.. list-table:: Thresholds at the slicer inputs (mV), de, do, ee, eo
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 31
     - Step 15 to 16
     - ``trim_span_mv``
     - ``trim_mid_step_mv``
     - With the fault
     - CPU (s)
   * - tt
     - -110.2, -110.2, -116.8, -116.8
     - 116.8, 116.8, 116.8, 116.8
     - 11.3, 11.3, 11.3, 11.3
     - 110.2
     - 11.3
     - -221.6 (missed)
     - 188, 186
   * - ss_hot
     - -94.6, -94.6, -94.7, -94.7
     - 102.0, 102.1, 102.1, 102.1
     - 9.0, 8.1, 9.0, 9.0
     - 94.6
     - 8.1
     - -185.7 (missed)
     - 130, 141
   * - ss_cold
     - -80.4, -80.4, -86.6, -86.6
     - 86.6, 86.6, 86.6, 86.6
     - 8.3, 8.3, 8.3, 8.3
     - 80.4
     - 8.3
     - -162.4 (missed)
     - 149, 161
   * - ff_cold
     - -138.1, -131.1, -138.1, -138.1
     - 138.1, 138.1, 144.8, 144.8
     - 11.9, 10.7, 10.9, 10.9
     - 131.1
     - 10.7
     - -260.0 (missed)
     - 172, 161

Every corner meets both rows, and under the fault ``trim_mid_step_mv`` lies
at -162 to -260 mV, so the fault fails the row at every corner. The ends of
the trim reach further than with the first deck (110.2 against 68.4 mV at
tt, 80.4 against 52.6 mV at ss_cold). The error slicers now sit at level code
0 as during calibration and the slicers decide on a running clock, and which
of the two moves the ends was not separated. The middle step is larger than
the mean step over the trim (11.3 against 7.3 mV at tt), so
the thresholds are not evenly spaced at the middle. At the ends, where the
search stops at 37.5 mV at the source, the two slicers of a kind differ by up
to 7 mV at ff_cold, one step of that search. The deck took 129 to 188 CPU
seconds a corner, against 126 for the first deck at tt (one slicer at two
codes, each decision from its own operating point).
