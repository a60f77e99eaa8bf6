level_dac: level at code 0
==========================

Cause
-----

The first cut put the fixed 63-unit sink straight on ``lv_n`` while the
binary sinks reached ``lv_p`` and ``lv_n`` through their steering switches.
The fixed sink then saw about 0.5 V more drain voltage than the others, and
its 1 um units in weak inversion carried about 15% more current. The level
read 35 mV at code 0 at tt, and the ``ib`` pin sat at 0.35 V, below its
0.4 V limit.

Fix
---

The fixed sinks now reach their nodes through switches that are always on,
sized like the steering switches at 0.125 um per unit, so every sink sees the
same drain voltage. The units are 0.5 x 3 um, which puts the ``ib`` pin at
0.44 to 0.55 V over the corners and raises the output resistance. The level
at code 0 is below 0.3 mV at every corner.
