rx_front_end: gain and peaking of the active-inductor load
==========================================================

Cause
-----

The first cut used 36 um PMOS loads at a source-gate voltage of 0.63 V. Their
transconductance of about 5 mS held the low-frequency gain from the line to
the output at -13.7 dB, and the response peaked by 6.4 dB at 1 GHz and
8.6 dB at 1.8 GHz. Doubling the cross-coupled pair to win back gain added only
1.1 dB at low frequency, because most of its negative conductance went into
the resonance with the load and slicer capacitance. The peaking rose to 13 dB
at 1.6 GHz.

Fix
---

The loads are now 12 um devices at a source-gate voltage of 0.83 V, so the same
current gives 2.2 mS. The gates then sit about 0.54 V below the outputs, and
the level-shift current through the gate resistors provides that. The
cross-coupled pair cancels only a quarter of the load conductance, and the
extra gate capacitor was removed because the trim devices' drains already
load the gate. You should see a low-frequency gain of -5.8 dB and 4.7 dB of
peaking at 1 GHz at tt in benches/blocks/rx_front_end_ac.sp. At ff_cold the
peaking is 5.8 dB at 1 GHz and 10 dB at 1.6 GHz, which is worth watching in
the lane.
