Clock tree data offset line
===========================

The data slicers' clocks pass a delay line at ``off[5:0]`` and the error
slicers' clocks the same line wired to code 32. The first cuts of the line
failed in three ways.

Pulses vanishing at ss_hot
--------------------------

A cap-loaded chain of four to eight inverters reached -240 to +240 ps at
ff_cold, but at ss_hot, where a unit of capacitance is worth 2.5 times as
much, its most loaded stages no longer swung rail to rail within the 500 ps
half period at code 63. Each stage then started its next edge short of the
rail, the pulses narrowed from stage to stage and vanished before the output
(schematic, line alone with a 70 fF load, scratch runs of the cell). An RC
stage (rppd into the switched MIMs) spreads less over the corners (1.55 against
2.5) but spends more of the half period on its exponential tail, and needed
more stages still.

Fix: ten stages of 0.42u/0.95u inverters carrying at most 7 unit MIMs each at
code 63, so that every stage settles within the half period at ss_hot, and a
pre-stage with a fixed 3-unit MIM so that the first switched stage sees the
edge rate of the others.

Steps at the carries
--------------------

With bit 5 spread over all ten stages and bits 0 to 4 over a few each, the
step from code 15 to 16 was 0.10 to 0.23 of the mean step (schematic, 64 lines
in parallel, ff_cold, tt and ss_hot): a unit MIM on a stage that carries 4
units of one bit is worth about 5 % less than on a stage that carries 1 or 2,
and bit 4 sat on stages of 4 units. The steps at codes 7, 23, 47 and 55 moved
the same way by less.

Fix: the MIMs of bit 4 are 1.17u and those of bit 3 1.16u wide instead of
1.14u, which brings these steps within half a step of the mean at the three
corners. A placement with every bit on every stage would remove the cause,
at 60 switches a line against 25.

Deserialiser hand-over
----------------------

rx_deserialiser picks its retimed copy (``r`` or ``rl``) from the level of its
own ``ck`` about 250 ps after rising ``rclk_500``. With ``ck_de`` moved by the
offset and ``rclk_500`` still on the error slicers' phase, that choice flips
where the data clock's edge crosses the sampling instant, and the data
decision then lands one word slot early or late. A sweep of the data clocks'
offset against real deserialisers and the divider, with buffered ideal
clocks and the slicer outputs changing 150 or 250 ps after each clock edge
(scratch runs, schematic), kept every data decision in its error decision's
slot only over about -230 to +280 ps at tt, -270 to +200 ps at ff_cold,
-110 to +200 ps at ss_cold and -30 to +200 ps at ss_hot. Moving ``ck_div``
moves this window but not its width (about 500 ps at most), so no change in
the tree can hold codes 0 and 63, and at ss_hot the window does not reach
the eye centre (110 ps early of the lock). This is open: the deserialiser's
phase choice has to come from the error slicer's clock of the same parity,
or the choice has to be frozen with the offset.
