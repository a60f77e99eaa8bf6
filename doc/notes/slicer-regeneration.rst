slicer: slow regeneration at ss_cold
====================================

Cause
-----

At ss_cold the NMOS and PMOS thresholds are both near 0.6 V, so their sum
exceeds the 1.14 V supply. Once the integration nodes have fallen, the two
latch nodes of the StrongARM meet near 0.55 V, where both latch devices are in
weak inversion, and the latch regenerates with a time constant of about 75 ps.
With a 6.5 x 6.5 um fixed MIM (about 100 fF on each integration node) and an
8 um input pair, clock-to-q at 5 mV was 430 ps at ss_cold, and the planned
150 fF would have been slower still. Wider latch devices did not
help, because the latch loads itself.

Fix
---

The fixed MIM was cut to 5 x 5 um, so that each integration node carries about
80 fF with the trim at mid code, and the input and threshold devices were
widened to 10 um on a 20 um tail. The integration phase is shorter, and the
larger trim step still leaves the trim span well above 40 mV. Clock-to-q at 5
mV is now 400 ps at ss_cold. The cost is a trim step of about 4.8 mV at tt
instead of 2.6 mV. A further gain at ss_cold would need a second regenerative
stage, which the StrongARM does not have.
