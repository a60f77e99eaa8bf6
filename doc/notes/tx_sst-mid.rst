tx_sst: the mid level for offset calibration
============================================

Design-review fault R11 asks that the data lane hold both lines at VDD/2 at
the driver's own 50 ohm during OFFSET_CAL, so the front end sees zero
differential at its running common mode. Each line of tx_sst is two equal
segments of about 100 ohm (16 ohm switch pair and 83 ohm rppd). With ``mid``
high, segment A pulls up and segment B pulls down, so the line sits at the
divider midpoint behind the two segments in parallel. ``park`` overrides
``mid`` and pulls both segments of both lines down.

The figures below were printed by ``benches/blocks/tx_sst.sp`` at tt. The
unloaded values come from a copy of the driver with a current step of
+/-1 mA on each output. The loaded values come from the data lane of the
same deck, with ``mid`` raised at 75.5 ns while it drives the 50 ohm lines,
the 55 + 55 ohm termination and the 1 kohm sense paths to 0.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck name
     - Value
   * - Open-circuit level, out_p and out_n
     - ``v_mid_p_open``, ``v_mid_n_open``
     - 0.602 V
   * - Output resistance with mid, per side
     - ``r_mid_p_ohm``, ``r_mid_n_ohm``
     - 51.3 ohm
   * - Output resistance in data mode, up and down
     - ``r_up_ohm``, ``r_down_ohm``
     - 49.7 ohm, 49.9 ohm
   * - Loaded level, out_p and out_n
     - ``v_mid_p_loaded``, ``v_mid_n_loaded``
     - 0.583 V
   * - Driver supply with mid held
     - ``sst_mid_mw``
     - 14.8 mW

Both lines sit at the same level, so the differential input is zero. The
loaded level is 19 mV below the open-circuit level because each sense path
draws about 0.38 mA towards 0.2 V through its line's 51 ohm. The
resistance with ``mid`` is 1.6 ohm above data mode, because each switch
then carries about 6 mA from segment A to segment B and works at a larger
drain voltage.

Note that ``mid`` costs about twice the DC power of data mode, because both
lines now draw current through their own two segments. It is held only
during OFFSET_CAL.
