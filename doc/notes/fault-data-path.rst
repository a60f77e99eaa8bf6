Planted data-path fault
=======================

The first candidate for the data-path fault was the front end's
active-inductor gate resistor shorted, which loses the peaking. With the
resistor drawn with width and length swapped (about 10 ohm), the front end's
output common mode collapses to 0.33 V at ss_hot and 0.30 V at ss_cold with
the first resized cell, and to 0.47 V at tt with the present one
(``benches/blocks/rx_front_end_ac.sp`` and the superposition deck, schematic).
The slicers need 0.85 to 0.95 V, so the block measurements of the ``model``
bench stop on a threshold that cannot be found. That is a bench that cannot
run, not a model row that moves, and the sign-off counts no catch for it.

The fault is therefore the plan's second candidate,
``tests/faults/level_dac_bit_order.patch``: the level DAC's six code bits
wired in reversed order at its ports. The measured level curve is then not
monotonic, the logic had not reached READY on the model after 40,000 word
clocks (STATUS read 0x00e6 at ss_hot), and the ``model`` bench gave a jitter
tolerance of 0 at both slow corners. The ``faults`` check of the clean-clone CI run recorded it as
caught on ``spec:jtol``.
