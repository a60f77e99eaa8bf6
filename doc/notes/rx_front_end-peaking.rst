rx_front_end: gain and peaking of the active-inductor load
==========================================================

The loads are 12 um PMOS devices at 0.6 mA, each with a 13.7 kohm rppd gate
resistor, 14 fF of MIM from the gate to the supply and 20 fF of MIM across
the resistor. The level-shift current through the resistor holds each gate
about 0.6 V below its output. The cross-coupled pair and its degeneration are
described in rx_front_end-linearity.

Cause
-----

The first cut used 36 um loads at a source-gate voltage of 0.63 V, whose
5 mS held the low-frequency gain at -13.7 dB, and the response peaked by
8.6 dB at 1.8 GHz. Smaller loads at a larger source-gate voltage fixed the
gain. The peaking was then set for the largest gain at 1 GHz, 4.4 dB at tt,
and that placed the Mueller-Muller lock point wrongly.

The loop locks where the first post-cursor equals the first pre-cursor of the
pulse at the slicer inputs, h(t + 1 UI) = h(t - 1 UI). With 4.4 dB of peaking
the pulse undershoots one UI after its peak (-37 mV at tt and -22 mV at
ss_cold, clocks held), so the two are equal only on the rising edge, about
90 ps before the peak. The worst-case eye, h(t) less the magnitude of every
other cursor, is centred 46 to 71 ps after the peak, so the loop samples 135
to 161 ps early. Lowering the gate resistor to 7 kohm without the gate MIM
took the undershoot to -10 mV at tt but left a ringing tail near 1.6 GHz, and
h(t + 1 UI) - h(t - 1 UI) then fell through zero twice, 300 ps apart, on
either side of the eye centre.

Fix
---

The 20 fF across each gate resistor caps the rise of the load's impedance at
the ratio of the gate capacitance to the bypass, so the peaking falls to
2.2 dB at 1 GHz at tt with its maximum at 0.73 GHz, and the tail no longer
rings. The pulse then has a flat top about 1 UI wide and a single lock point.

You should see these figures from the single-bit pulse of
``benches/blocks/rx_front_end_superpose.sp`` with the slicer clocks held
(schematic). Times are from the pulse's maximum, and the offset is the lock
point less the eye centre.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main cursor (mV)
     - h(+1 UI) at the maximum (mV)
     - Lock point (ps)
     - Worst-case eye open (ps)
     - Eye centre (ps)
     - Offset (ps)
     - Peaking at 1 GHz (dB)
   * - tt
     - 356
     - 0.0
     - -17
     - -335 to +135
     - -100
     - +83
     - 2.2
   * - ss_hot
     - 281
     - +29
     - +46
     - -291 to +142
     - -74
     - +120
     - -0.4
   * - ss_cold
     - 317
     - +12
     - +17
     - -313 to +152
     - -80
     - +97
     - 1.4
   * - ff_cold
     - 420
     - -14
     - -115
     - -284 to +181
     - -51
     - -63
     - 3.4

The pulse no longer undershoots at +1 UI except at ff_cold (-14 mV), but the
lock point is more than 50 ps from the eye centre at every corner. At
tt and the slow corners the loop now samples 83 to 120 ps late instead of 135
to 161 ps early, because the flat top puts the maximum late and the eye
centre early. The peaking still falls from 3.4 dB at ff_cold to -0.4 dB at
ss_hot, as the loads' transconductance falls with temperature and process,
and no single setting brings every corner within 50 ps. With 15 fF across
the resistor in place of 20 fF, tt moves to -28 ps, ss_cold to +73 ps and
ss_hot to +115 ps, but ff_cold to -112 ps, and the pulse undershoots by 10 mV
at tt and 32 mV at ff_cold.

The forwarded clock passes the same cell. From the pulse summed as a 1010
pattern and the .ac ratio from the clock front end to the outputs of
pi_input_buffer in ``benches/blocks/rx_front_end_ac.sp``, the clock at the
interpolator's inputs is estimated at about 220 mV at tt, 125 mV at ss_hot,
215 mV at ss_cold and 325 mV at ff_cold (216 mV at tt before this change),
short of the 250 mV the interpolator is sized for at tt and the slow corners.

The held-clock pulses above come from a scratch copy of the superposition
deck with the slicer clocks tied low, read by a scratch script, neither of
which is kept in the project. What binds is the closed loop on the model:
with this cell the ``model`` bench (``signoff sim signoff/lane.toml model``,
one corner a run, schematic) gave a jitter tolerance of 0.365 UIpp at tt,
0.30 UIpp at ss_hot, 0.35 UIpp at ss_cold and 0.31 UIpp at ff_cold, against
0.08 to 0.2 UIpp with the 4.4 dB peaking of the first cut. The late lock
still costs margin, so ss_hot sits at the limit.
