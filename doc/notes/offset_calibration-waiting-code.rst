offset_calibration: code of the slicers that wait
=================================================

What was seen
-------------

With the calibration holding the slicers not yet searched at code 0, the trim
bench gave a residual of 12.57 mV on sample 1 at tt (slicer do, code 15),
above the specification's 12 mV, and 3.9 to 10.4 mV on the other 15 samples.
Every residual above 9 mV was on a slicer searched before its partner on the
same clock edge.

Cause
-----

A slicer at code 0 has its threshold far below zero and decides 1 on every
edge. The kickback of the waiting slicers on the shared front-end output
moves the threshold of the slicer being searched, which is then trimmed under
a load that it never sees again once the others are trimmed. On sample 1, do
decided 0 at its first trial (code 16) while ee and eo sat at code 0, and
ended at code 15, where its flip on the ramp lies 12.87 mV below the zero
line once the others are at their own codes.

This was isolated on sample 1 with the same bench and the same cells, the
waiting code being the only difference:

.. list-table::
   :header-rows: 1

   * - Waiting code
     - Codes de, do, ee, eo
     - Residual (mV)
     - residual_mv
   * - 0
     - 16, 15, 15, 17
     - -3.04, -12.87, -4.43, -0.84
     - 12.868
   * - 10000
     - 16, 16, 15, 17
     - -3.34, -3.62, -4.52, -1.63
     - 4.519

Fix
---

``rtl/offset_calibration.sv`` sets all four trims to 10000 at the start of
the search, so a slicer that waits for its turn sits near its final code and
decides as it will after trim. A searched slicer keeps its final code. The
trim bench follows the same rule. Over the 16 samples the worst residual is
now 7.91 mV (Trim page).
