trim bench: read times at ss_cold
=================================

What was seen
-------------

The first run of ``make trim-ss-cold`` (the bench's 16 samples at ss_cold,
schematic) stopped on 11 of the 12 samples that had finished with
"ck_do has 1 edges on the zero line", and every one of them reported 6 to 10
of its 24 search decisions with under 0.3 V on the latch when read. The same
bench ran at tt without either.

Cause
-----

Both read times had been set at tt. The zero line had been cut to 2.05 ns,
which at tt holds the second edges of ck_de (1.49 ns) and ck_do (1.99 ns).
At ss_cold the kit buffers and the slicers are slower, the second ck_do edge
fell after 2.05 ns, and the zero reading needs two edges. The search read the
StrongARM latch nodes 0.64 ns after each clk_pi crossing, 0.4 ns after the
slicer's edge at tt, and at ss_cold the latch had not yet resolved there.

Copies of the search deck of sample 1 that saved the slicer clocks, the latch
nodes and the slicer outputs show the margins. At tt the slicer clocks rise
0.23 to 0.25 ns after the source crossing and fall 0.71 to 0.72 ns after it,
and every latch had reached 90% of the supply within 0.35 ns of its rising
edge. At ss_cold they rise 0.30 to 0.32 ns and fall 0.79 ns after the
crossing, and the latch took up to 0.48 ns of the 0.49 ns evaluate phase. Two
decisions, de's trial at code 17 and eo's at code 18, still lay within 0.3 V
30 ps before the falling edge (-0.23 and -0.08 V), so they are near ties that
no read time within the evaluate phase resolves.

Fix
---

A short run of the search deck to 1.75 ns, past the warm period's falling
edge of every slicer clock, measures each clock's lag behind its source
crossing. The search then reads each decision on the latch nodes 50 ps before
the slicer clock's own falling edge, at the end of the evaluate phase, and
sets the next trial code there. The same rule gives 0.67 to 0.69 ns after
the crossing at tt (lags of 0.218 to 0.236 ns over the 16 samples) and 0.74
to 0.76 ns at ss_cold (0.287 to 0.309 ns over its 16 samples). At tt the next
trial code is therefore still set in the evaluate phase, 28 to 46 ps later
than with the fixed read.

A first version measured the lags in the search transient itself, halted at
1.75 ns, and added the read stops there. In the 16 samples at tt one such
stop (sample 9, the third decision of do) was passed over, and the decision
was read a period late. Stops set before the transient starts have not
missed, so the search deck now gets its read times from the short run.

The zero line is held for 3.05 ns, one whole period longer than before, so
the ramps keep their phase to the clock, and each slicer's zero reading stays
at its second edge. At ss_cold the second ck_do edge comes at about 2.07 ns.

Why the earlier try changed the codes at tt
-------------------------------------------

The try read the slicer outputs 0.95 ns after the crossing and set the next
code there, in the precharge, 0.29 ns before the slicer's next edge. It turned
8 of the 96 decisions of samples 1 to 4. Seven of them went toward 0, and
seven had been resolved by the latch as fast as any other at the fixed read
(at 1.20 V when read). The slicer outputs follow a resolved latch, so the
decisions themselves had changed. They were not near ties but a shift of the
search's threshold, and the later code change is the only other difference
that the search deck saw.

With the present rule the search on samples 1 to 4 at tt turned 2 of the 96
decisions, both on sample 2 at code 14 (the fourth trials of do and ee).
With the fixed read these were two of the three decisions that the latch had
not fully resolved when read (-0.93 and +1.16 V against 1.20 V for the
rest), so their inputs lay nearest zero. Their thresholds at code 14 on the
residual ramps lay at -1.71 and -3.12 mV before and at -2.32 and -0.60 mV
now, within about two of the ramp's 1.5 mV steps. Samples 1, 3 and 4 found
the same codes. The Trim page gives the codes and residuals.
