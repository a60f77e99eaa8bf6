bringup_sequencer: where the eye scan holds the loop
====================================================

What was seen
-------------

These runs were made on the model with trial data offset curves of 12 to
16 ps a code, before the delay was drawn. With the loop frozen at the code it
held when ACQUIRE ended, training at 0.3 UIpp with drift put the data slicers
16.5 ps from their eye centre at tt and at ss_cold. A later scan, which held
the loop at its averaged code once and walked both edges from the
zero-offset code, found only one open code at ss_hot with 0.3 UIpp and drift,
and 182 of 10,000 decisions were wrong after READY.

Cause
-----

The loop's code follows the sinusoidal jitter, so a code frozen at one word
is off the loop's mean phase by up to half the jitter, 75 ps at 0.3 UIpp. The
scan refers the eye to that code, and the data slicers are placed off the
centre by as much once the loop runs again. In the second case the walk took
about 20 us, over which the drift moved the data by about 20 ps against the
frozen clock. The error slicers, which the scan compares against and which
sit about 110 ps from the late edge at ss_hot, were carried out of the eye by
the jitter and the drift together, and every step then disagreed.

Fix
---

The sequencer averages the unwrapped code over a 256-word window (about four
periods of the 2 MHz jitter) and holds the loop at that mean through the
interpolator override. Each edge is searched from a fresh hold by halving, six
steps of 64 words, so the drift acts over about 3 us only. A pair of edges
less than 4 codes apart, which is what a lost reference gives, starts the scan
again. The bring-up tolerance is still bounded by the lock's distance from
the nearer edge, which the Model page records.
