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
