slicer bench: four slicers on a running clock
=============================================

What was seen
-------------

The slicer deck took each decision from its own operating point, so one
step cost 7 to 13 CPU seconds at tt (126 CPU seconds for the 18 steps of the
even data slicer at codes 0 and 31). Four slicers at four codes would have
taken about 15 CPU minutes a corner, and the trim fault reruns the deck at
every corner.

The first deck with a running clock clocked both pairs at a 1.5 ns period,
de and ee 0.5 ns after each move of the line and do and eo 0.5 ns later, and
read the line's input once a step, before the de and ee edges. At code 15 it
gave -12.0 mV for de and +1.6 mV for do, and -11.8 mV for ee and +1.5 mV for
eo, although the two slicers of each kind are the same circuit on the same
nets (tt, schematic, scratch runs).

Cause
-----

The front end peaks, so a step of the line overshoots at the slicer inputs
and settles in about 2 ns. A step of -0.6 V at the source gave -108.0 mV at
the slicer inputs after 0.2 ns, -121.3 mV after 0.5 ns, -107.1 mV after 1 ns
and -103.8 mV once settled (the slicer deck with a ramped source, tt). do and
eo decided 0.5 ns after the reading that stood for their input, while the
input was still moving by several millivolts.

Fix
---

Only one pair of slicers is clocked at a time, de with ee and then do with
eo, the other pair resting in precharge. The line moves once a 1.5 ns period,
the input is read 50 ps before the pair's edge, 0.95 ns after the move, and
the latch nodes 0.45 ns after the edge. The bisection's last steps move the
line by a few millivolts at the source, so its overshoot there is far below
the step of the search. de and do then agree within 0.03 mV at every code
at tt, as do ee and eo.

do and eo rest in precharge while de and ee are searched, and the first
decision after that rest came out wrong: with do's search at code 0 started
on it, do ended at -101.6 mV at ff_cold against -138.1 mV for de, near the
search's first level. The run now lets a period pass after switching the
clocks, as it does after the operating point, before the first decision that
it takes.

A 1.2 ns period, with the input read 0.65 ns after each move, was tried to
cut the deck's CPU. It gave a middle step of 15.0 mV at tt against 11.3 mV at
1.5 ns, and de and do 12 mV apart at code 0, so the line and the front end's
recovery from each decision's kick had not settled, and the period stays at
1.5 ns.
