tx_sst: output resistance over the corners
==========================================

The first cut split each 100 ohm segment into a 20 ohm switch pair (NMOS
32 um, PMOS 104 um) and an 80 ohm rppd resistor. It gave 50 ohm per side at
tt, but 58.0 ohm (up) and 59.1 ohm (down) at ss_hot and 43.5 ohm at ff_cold,
so the slow end broke the 42 to 58 ohm window.

The cause is the switch's share of the segment. Over the corners the rppd
resistor moves by about +/-9 % (73 to 88 ohm for an 80 ohm part), while the
switch on-resistance moves from 14 to 29 ohm, and most of that swing comes
from temperature at ss_hot.

The switches were widened to NMOS 40 um and PMOS 128 um (about 16 ohm) and
the resistor lengthened to 2.3 um (83 ohm), so the resistor carries more of
the segment. The unloaded driver then measures, per side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up (ohm)
     - Pull-down (ohm)
   * - tt
     - 49.8
     - 49.9
   * - ss_cold
     - 54.8
     - 54.1
   * - ss_hot
     - 57.2
     - 57.5
   * - ff_cold
     - 43.5
     - 44.8

These figures came from a sandbox deck with the same current steps (0 to
6 mA) as ``benches/blocks/tx_sst.sp``, which prints ``r_up_ohm`` and
``r_down_ohm`` at tt. The wider switches cost pre-driver power, which is
taken back by the gate drive in tx_sst-crowbar.rst.
