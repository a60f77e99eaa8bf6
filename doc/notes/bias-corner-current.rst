bias: output current over the corners
=====================================

The bias deck now loads every line with the block that takes it (both front
ends, rx_polyphase, pi_input_buffer, pi_core, pi_output_buffer and level_dac)
behind 100 um of wire, with both SST drivers leaving park as ``bias_en``
rises. Each output should carry 50 uA, within 3 % over its pin's range. At
tt every output reads 49.7 to 50.0 uA. At the slow and fast ends it does not
hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Outputs (uA)
     - Pins (V)
   * - tt
     - 49.7 to 50.0
     - 0.47 to 0.56
   * - ss_hot
     - 47.8 to 48.1
     - 0.49 to 0.61
   * - ss_cold, ss_bcs
     - 46.8 to 47.1
     - 0.52 to 0.61
   * - ff_cold, ff_wcs
     - 52.1 to 52.3
     - 0.44 to 0.52
   * - ff_hot_low
     - 50.6 to 50.9
     - 0.40 to 0.52

Cause
-----

An ammeter in the mirrored branch reads 47.2 uA at ss_cold and 51.4 uA at
ff_wcs, so most of the error is in the NMOS mirror. The reference diode
``XMR`` works at its own gate voltage, while ``XMM`` sits behind the enable
switch at ``pg`` less the switch drop. At ss_cold that is 0.37 V against
0.56 V, with 137 mV across the switch (the size comment assumed about
10 mV). At ff_wcs the drain is 0.56 V against 0.46 V. The PMOS outputs
add the rest, because their drains sit above or below the diode's by the same
kind of margin.

Attempts
--------

Three changes were tried on operating points at the corners, none of which
brings every output within 3 %.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_cold (uA)
     - ff_wcs (uA)
   * - Enable switch 8 um in place of 2 um
     - 48.1 to 48.4
     - 53.3 to 53.5
   * - Mirrors twice as long (NMOS 8/2 um, PMOS 40/2 um)
     - 47.7 to 47.9
     - 51.9 to 52.1
   * - NMOS mirror 16/1 um
     - 47.7 to 48.1
     - 55.9 to 56.2

The cell is unchanged. Every block deck and the model take their figures with
this bias at their own corner, so the spread is inside their results. Holding
the mirror's drain at the reference's voltage needs a cascode and its own
bias branch.

Note that the first run of the deck reported a settling time of 160 ns at
ss_cold. The ammeter currents alternated by about 1.5 uA from one time step
to the next, which is the trapezoidal rule ringing on the pins' gate
capacitance and not the circuit. The deck now integrates with Gear, and the
same run settles within 25 ns. Every corner now settles within 19 to 25 ns of
``bias_en``.
