tx_clock_input: no DC operating point at ss_cold
================================================

The receiver deck ran at tt, but at ss_cold ngspice stopped with "Transient
op failed, timestep too small" before the transient began.

Cause
-----

Both inputs are AC-coupled and biased at the trip point of a replica
inverter, so at DC every stage sits at its trip point. The two pairs of
cross-coupled inverters that align the two sides then have a metastable DC
solution, and gmin and source stepping could not settle it at the slow
corner.

Fix
---

The decks start the transient from zero with ``uic``, as the supply does at
power-up. The coupling capacitors charge within about 10 ns, and the decks
measure from 20 ns onwards. You should do the same in any deck that
contains tx_clock_input.
