Trim bench: operating points at ss_cold with the resized front end
==================================================================

What was seen
-------------

With the resized front end (rx_front_end offset note), ``make trim-ss-cold``
stopped on 4 of its 16 samples. The short run that measures the slicer
clocks' lags ended with "Transient op failed, timestep too small" and no
operating point. The samples that passed it ran their search and ramps.

Cause
-----

The decks skipped the plain Newton attempt (``noopiter``) and left ngspice to
step. Gmin stepping, which ngspice tries first, did not converge on these
samples' mismatch at ss_cold, and the source stepping that followed failed as
well. Run by hand on sample 3's deck, source stepping alone
(``gminsteps=0``) also failed.

Fix
---

Every deck of the bench sets ``noopiter gminsteps=0 rshunt=1e9``, the
options of the lane deck. On sample 3's lag deck this found the point in
5.8 CPU seconds. The 1 Gohm from every node to ground is far above every
impedance in the data path, and the search, the ramps and the noise run all
carry it, so the codes and residuals are read on one circuit.

The shunt and source stepping then tripped the bench's own check that both
decks drew the same mismatch, on 5 of the 16 samples at tt. The check had
compared the bias lines for equality, and the two decks' operating points
now differ by up to 12 uV on the same draw (bias_iref 0.512218 V in the
search deck against 0.512206 V in the threshold deck on sample 1), against
1 to 6 mV between draws. The check now allows 0.1 mV.
