slicer: trim span (design-review fault R7)
==========================================

Design review fault R7 found that a capacitor trim sized at tt spans too little
at ss_cold, where the input pair has the least overdrive. The trim here was
sized against ss_cold and is checked by benches/slicer.sp at every corner.

The deck finds the slicer's threshold at codes 16, 0 and 31 by bisection on
the input differential, with one decision on transistors per step, the inputs
and the zero threshold driven through 300 ohm at 0.9 V and the clock through
a kit buffer. Each end of the trim is the shift against code 16, as a positive
number referred to the slicer input, and ``trim_span_mv`` is the smaller end.
You can repeat one corner with ``signoff sim`` on the slicer bench.

At tt, ``trim_span_mv`` is 72.1 mV (40 required). Code 31 moves the threshold
up by 72.1 mV and code 0 down by 77.8 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Up at code 31 (mV)
     - Down at code 0 (mV)
     - trim_span_mv
   * - tt
     - 72.1
     - 77.8
     - 72.1
   * - ss_hot
     - 76.9
     - 83.1
     - 76.9
   * - ss_cold
     - 68.0
     - 73.0
     - 68.0
   * - ff_cold
     - 68.4
     - 74.0
     - 68.4

The span changes little between the corners. The step is about 4.8 mV at tt
(benches/blocks/slicer_trim.sp), so the reach is well above 40 mV everywhere.
The planned 150 fF nodes would give a finer step and less reach, but a node of
about 100 fF already made clock-to-q at ss_cold 430 ps (see
slicer-regeneration.rst), so the nodes were sized for speed and the trim
reach follows from them.
