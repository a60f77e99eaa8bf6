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

Fix
---

Not made yet. Holding the zero line for 2.5 ns again and reading each search
decision at the slicer's output, which its SR latch holds through the
precharge, 0.95 ns after the crossing, was tried. At tt it changed the codes
found on every one of samples 1 to 4 (eo of sample 1 at 16 in place of 17,
for instance), and three of the four residual ramps started again from
-26 mV, so the search decided lower. The next trial code is then set only
0.29 ns before the slicer's next edge, against 0.6 ns with the latch read,
which is the likely cause; it was not separated from the longer zero line,
which the search does not see. The bench therefore keeps its tt read times, and ``make
trim-ss-cold`` waits for read times that follow the slicer clock's own edge
at each corner.
