tx_sst: pre-driver power and shoot-through
==========================================

With one gate node per segment, the switch pair (NMOS 40 um, PMOS 128 um)
conducts together at every edge. Only the two switches limit that current
(up to about 37 mA, 1.2 V over two 16 ohm switches), because the segment
resistor sits after the switch node. In the first version of the tx_sst
deck the supply of the two drivers above their DC came to 1.28 mW for the
data lane and 2.55 mW for the clock lane, 3.83 mW against the 3.0 mW
budget.

The last pre-driver stage is now split into two inverters, one for each
switch gate. Each turns its switch off with a strong device and on with a
weak one, so one switch is off before the other conducts.
``benches/blocks/tx_sst.sp`` now prints ``sst_pre_data_mw`` = 0.96 and
``sst_pre_clock_mw`` = 1.92, so 2.88 mW for the two drivers at tt, and
the differential 20 to 80 % edge at the pads is 59 ps (``rise_20_80_ps``).

Note that this gate drive made the chained transient stop with "timestep
too small" at 21.3 ns when the deck ran with a 5 ps step. It runs with a
4 ps step, so the tx_sst and tx_mux2 decks use ``tran 4p``.
