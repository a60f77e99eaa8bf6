slicer: SR latch loading the StrongARM outputs
==============================================

Cause
-----

The first cut drove a NAND SR latch straight from the two latch nodes of the
StrongARM. The gate capacitance that each latch node saw depended on the state
held in the SR latch, because one NMOS of each NAND had its source on a stack
node that floats in one of the two states. The node that held the last
decision was the lighter one and fell faster at the next decision, which acts
as hysteresis. With 5 mV alternating at the input, q stayed low through the
whole run at tt. That bench also held the trim at code 16, which reads one step
high, so the rising decisions had less than 2 mV of real overdrive.

Fix
---

Each latch node now drives one small inverter and the gate of one PMOS driver,
whose capacitance does not depend on the held state. The output is a
push-pull SR latch: the falling latch node pulls its output up through a 2 um
PMOS, the inverted opposite node pulls it down through a 1 um NMOS, and a
0.15/0.5 um keeper holds the state through the precharge. The benches now
centre the 5 mV on the threshold that they measure first, and q follows every
decision in benches/slicer.sp.
