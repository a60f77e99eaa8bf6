trim bench: operating points after a transient
==============================================

What was seen
-------------

The trim bench was first planned as one short run from an operating point for
each decision of the search. In one ngspice session, the second and later
operating points were wrong whenever channel_12mm was in the deck: the line
carried about 60 mV more across the channel than its DC resistance allows,
the front end's output moved, and two identical runs decided differently. With
the channel replaced by its DC resistance, every operating point repeated.

Cause
-----

ngspice 45 stamps each mutual inductance (the channel's ``K`` elements) with
the integration coefficient of the last time step even in a DC analysis. That
coefficient is zero before the first transient and stale after it, so every
operating point after a transient couples the line's inductor currents. A
three-element deck (two coupled inductors and resistors) shows the same: its
operating point is right before a transient and wrong after one.

Fix
---

The bench solves one operating point in each ngspice session and then runs
one transient, stopped after every decision to set the next trial code
(``stop`` and ``resume``), with the clock running as on the chip. A
``reset`` between runs also clears it, but it parses the deck again, which
costs about 5 CPU seconds a run. Each direct operating point also needs gmin
stepping (about 400 Newton iterations, 4 to 5 CPU seconds), so short runs from
an operating point would cost more than the transient even without the fault.
