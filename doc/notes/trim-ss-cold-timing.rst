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

The zero line is held for 2.5 ns again, as before the bench was reworked, and
the search reads each decision at the slicer's output, which its SR latch
holds through the precharge, 0.95 ns after the crossing, just before the
next one. The next trial code is set there, and it reaches the trim through
its 2 kohm source resistance well before the slicer's next edge. At tt the
search then found the same codes on samples 1 to 4 as with the latch read
(Trim page).
