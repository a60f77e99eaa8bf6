bringup_sequencer: reference of the eye scan
============================================

What was seen
-------------

The first eye scan counted, for each data offset code, the bits where an error
slicer decided 1 and its data slicer 0, with the level at its adapted value.
On the model at ss_cold (seed 2, 0.01 UIpp) it took codes 1 to 3, about
420 ps early of the loop's phase, for the open eye. The data slicers then sat
in the previous bit, and 657 of 10,000 decisions were wrong after READY.

Cause
-----

An error decision of 1 marks a one whose sample lies above the adapted level,
which is about the median of the ones. On this channel that half of the ones
is, nearly always, the ones that follow a one, because the first post-cursor
is the largest term of the intersymbol interference. A data slicer moved
early into the previous bit then reads that earlier one as 1 and agrees, so
the early edge never showed.

Fix
---

The level is held at 0 while a step is measured, so that the error slicers,
trimmed at level 0 during OFFSET_CAL, decide every bit at the loop's phase.
``decision_counter`` counts the bits where data and error decisions differ,
ones and zeros alike, and the adapted level returns when the step ends.
