Deserialiser offset hand-over
=============================

A data deserialiser hands its slicer's decisions over on the error slicer's
clock of the same parity (``ck_ref``). Every stage after the first capture
(the ``rl`` copy, the ``r``/``rl`` pick and the ``rclk_500`` split) runs on
``ck_ref`` exactly as in the error deserialiser, so a data decision lands in
the word slot of the error decision of the same bit wherever the data clock
sits.

What failed
-----------

The data slicers' clocks (``ck_de``, ``ck_do``) move against the error
slicers' by the trimmed delay in rx_clock_tree, over about -350 to +320 ps in
use, while ``ck_div`` and so ``rclk_500`` stay on the error slicers' phase. The
cell retimed ``d`` on its own ``ck`` and picked ``r`` or ``rl`` from the level
of its own ``ck`` sampled after rising ``rclk_500``. Where the data clock's
edge crossed that sampling instant, the pick flipped and the data decision
landed one slot early or late. The first sweep, with real deserialisers, the
divider and ideal clocks (schematic, scratch runs of the first offset line),
kept every data decision in its slot only over about -230 to +280 ps at tt,
-270 to +200 ps at ff_cold, -110 to +200 ps at ss_cold and -30 to +200 ps at
ss_hot.

Cause
-----

The slot of a decision was chosen in the data clock's own domain, against a
sampling instant fixed to the error clock's phase. No single delay holds that
choice over a range much wider than half a clock period.

Fix
---

The cell takes ``ck_ref`` and a static select ``late`` as new ports and
retimes ``d`` on the next rising ``ck_ref`` along one of two paths:

.. list-table::
   :header-rows: 1

   * - ``late``
     - Path to the ``ck_ref`` flop
     - Offsets it holds, by arithmetic
   * - 1 (offset code 64 and up)
     - ``d`` directly. ``d`` holds a decision from 450 ps (slowest SR latch)
       to 1.1 ns (next decision, fastest SR latch) after its clock edge.
     - about -100 to +550 ps
   * - 0 (offset code below 64)
     - ``d`` through a latch on its own ``ck``, open while ``ck`` is low.
       The latch output holds a decision from 500 ps after its clock edge
       (plus the latch delay) to 1.5 ns after it.
     - about -500 to +500 ps less the latch and flop delays

A flop on rising ``ck`` in place of the latch would hold the decision from
1 to 2 ns after its edge and miss the rising ``ck_ref`` from about -100 ps up,
which leaves a gap below the switch at offset 0.

An error deserialiser takes its own clock as ``ck_ref`` and ``late`` high, so
its decision runs through one pass gate more than before and is otherwise
taken as before. Its phase select now samples earlier, which changes nothing
at tt, ss_cold and ff_cold and corrects the odd cells at ss_hot
(rx_deserialiser-phase-select).

Each deserialiser has 14 MOSFETs more than before: 18 for the second clock
buffer, the latch, the select inverter and the select pass gates, less 4 from
the shorter phase-select delay (rx_deserialiser-phase-select).

Slot window
-----------

``benches/blocks/rx_deserialiser_window.sp`` drives the four slicer outputs from
sources through 2 kohm that change 450 ps after even decisions and 100 ps after
odd ones, so that every offset tries the setup of a late decision and the hold
of a late decision before an early one. Ideal clocks with 40 ps edges drive
the clock nets, and the data clocks step from -450 to +450 ps in 50 ps steps
of two decisions each. Each data slicer feeds two deserialisers, one with
``late`` high and one with it low, and the error deserialisers and
rx_clock_divider run as in the receiver. A decision counts as clean when it
equals the error decision of the same slot.

The table gives the range of clean offsets of each path, the worse of the
even and odd deserialisers (schematic, ``signoff sim`` of the deck at each
corner). At ss_hot and ss_cold the outer ends come from the same deck
generated with ``--first -750 --last -450`` and ``--first 450 --last 750``.
With ``late`` set from the sign of the offset, every offset from -450 to
+450 ps was clean at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``late`` high (ps)
     - ``late`` low (ps)
     - ``late`` from the offset's sign (ps)
   * - tt
     - -100 to beyond +450
     - beyond -450 to +250
     - beyond -450 to beyond +450
   * - ss_hot
     - -100 to +450
     - -700 to +200
     - -700 to +450
   * - ss_cold
     - -100 to +450
     - beyond -750 to +150
     - beyond -750 to +450
   * - ff_cold
     - -100 to beyond +450
     - beyond -450 to +350
     - beyond -450 to beyond +450

Each path reaches at least 100 ps past the switch at offset 0, which covers the
few picoseconds by which the data and error lines differ at code 64. The
``late`` high path loses the setup of a 450 ps decision between +450 and
+500 ps at the slow corners.

Changing ``late`` while the link runs (as CENTRE does when it steps across
code 64) can spoil one decision, because the select switches asynchronously.

Block deck
----------

``benches/blocks/rx_deserialiser.sp`` runs the even data deserialiser with
``late`` high and the odd one with ``late`` low, both at the zero-offset code,
and checks that the data words start at the same decision as the error words
(``data_slot_shift``). It gives (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Words in order
     - ``data_slot_shift``
     - Smallest internal setup, hold (ps)
     - Slicer setup, hold (ps)
     - Phase select de, do, ee, eo
   * - tt
     - 8 of 8
     - 0
     - 287, 479
     - 817, 172
     - 1, 0, 1, 0
   * - ss_hot
     - 8 of 8
     - 0
     - 193, 473
     - 730, 240
     - 1, 0, 1, 0
   * - ss_cold
     - 8 of 8
     - 0
     - 195, 468
     - 703, 262
     - 1, 0, 1, 0
   * - ff_cold
     - 8 of 8
     - 0
     - 348, 484
     - 868, 124
     - 1, 0, 1, 0

The smallest setup is the half-cycle copy from ``r`` to ``rl`` at every corner,
and at ss_hot and ss_cold it is under the 200 ps asked of an internal
transfer. The cell before this change gave 199 ps at ss_hot and 203 ps at
ss_cold on the same transfer. The deck measures it from the clock pin, and
``ck_ee`` and ``ck_eo`` now carry three deserialiser clock inputs (about 6 fF)
instead of one. At ss_cold the even data deserialiser's copy is now measured
against ``ck_ee`` (195 ps) where it was measured against ``ck_de`` before
(216 ps), while the odd one moved from 203 to 202 ps.
