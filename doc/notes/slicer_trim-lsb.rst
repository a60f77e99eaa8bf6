slicer_trim: least significant bit without a floating node
==========================================================

Cause
-----

The plan asked for an LSB of two minimum MIMs in series on each side. The node
between the two capacitors has no DC path. With the slicer's SR latch in the
same deck, ngspice reported a singular matrix at that node, gmin and source
stepping both failed, and the transient could not find its initial point.

Fix
---

Bit 0 switches one minimum MIM (2.1 fF) onto ``xp`` alone, and ``xn`` carries
an identical MIM behind a switch that is always open, so that both nodes see
the same off-state load. Bits 1 to 4 switch 1, 2, 4 and 8 minimum MIMs onto
``xp`` when set and onto ``xn`` when clear. The capacitance difference
``xp - xn`` is then (code - 15) times 2.1 fF, which is the same step as two
series MIMs switched on both sides. Code 15 is the balanced code, and code 16
reads one step high.
