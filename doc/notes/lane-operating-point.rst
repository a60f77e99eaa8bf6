Lane: no operating point at ss_cold
===================================

The first lane bench started each transient from ngspice's operating point.
At tt the point was found only after gmin stepping, and at ss_cold gmin
stepping, source stepping and the transient operating point all failed (the
last on a pad's ESD diode). The cause is that the lane has no unique DC
point. tx_clock_input is AC-coupled and self-biased at its trip point, with
cross-coupled pairs that make it bistable, and rx_clock_divider has no reset.

The lane and search decks now power the lane up from zero instead. They
ramp the supply and the static controls from 0 to VDD in 1 ns and start the
transient with ``uic``. The divider reset falls at 3 ns, after the ramp. The
power-up also removes the operating point's cost, about 100 s of the 140 s
that a 6 ns run took. The trim search and the level DAC sweep keep the
operating point, because they hold no bistable cell, and it converges there
at ss_cold.
