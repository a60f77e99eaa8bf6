CPU
===

CI must finish within 120 minutes on a machine with two cores, so the whole of
``.ci/run`` is held to 200 CPU minutes (user plus system). ``.ci/run`` prints
its own total at the end. The figures below are from one run of ``.ci/run``
on a clean clone of 50f99e5 with an empty HOME, on 8 cores: 181.0 CPU minutes
and 40.2 minutes of wall time, with the verdict SIGNOFF OPEN. A second run on
a clean clone of 5f495fb, whose tree differs from 50f99e5 only in documents
and the pending list's reasons, took 155.9 CPU minutes and 36.0 minutes of
wall time and printed the same figures, and a third on a clean clone of
821c372 (a measurement script tidied, its decks byte-identical) took 182.5
CPU minutes and 40.6 minutes with the same figures. Earlier runs of one tree moved by up
to about 20 % from run to run (133.7, 147.3 and 159.7 CPU minutes for trees
before the clock tree had its offset lines), so 181.0 leaves less headroom
than that spread.

A fourth run, on a clean clone of cea9729 (the front end resized, the trim
bench, the ``frontend`` bench and the trim bit-order fault in CI), took 224.6
CPU minutes and 45.4 minutes of wall time, over the 200 that CI is held to.
A 64-code interpolator run and a measurement run shared the machine for most
of it. Its lane benches took 30.4, 24.7, 31.8 and 35.3 CPU minutes at tt,
ss_hot, ss_cold and ff_cold (lane decks 25.1, 19.7, 22.9 and 27.9), and its
model benches 5.5, 5.5, 8.8 and 7.4. Run alone on a machine loaded to about
8, the trim bench took 16.9 CPU minutes for its 16 samples and the
``frontend`` bench about 3.4; the ``slicer`` deck took 144, 133, 151 and 190
CPU seconds at the four corners, and the bit-order fault reruns it at tt.
The excess stays on the pending list (``review_w5``).

The lane and model benches print their own CPU, which includes every
ngspice run and model run that they wait for. The block measurements are part
of the lane and model benches.

.. list-table:: CPU minutes of the command benches in CI (clean clone of 50f99e5)
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``lane``, whole bench
     - 28.4
     - 24.6
     - 26.2
     - 34.2
   * - of which the transistor lane deck
     - 21.8
     - 19.6
     - 20.3
     - 28.6
   * - ``model``, whole bench
     - 7.0
     - 5.7
     - 6.3
     - 6.1

The block measurements took 4.8 to 6.6 CPU minutes a bench, of which the two
pulse runs 2.4 to 4.1 and the data offset run 0.4 to 0.7. The planted
level DAC fault reruns the ``model`` bench at its row's two corners, 5.1 CPU
minutes at ss_hot and 6.0 at ss_cold. The ``channel``, ``slicer`` and
``gate`` decks do not print their CPU; the rest of the 181.0, 31.4 CPU
minutes, is those decks, the build (Verilator, g++), the project's tests and
the ``logic`` bench with its sign-swap fault. Measured on their own with
``/usr/bin/time signoff sim`` while other runs shared the machine, the
``gate`` deck took 322, 312 and 283 CPU seconds at ss_hot, ss_cold and
ff_cold (about 90 before the offset lines).

The clock tree's offset lines (Blocks page) raised the lane deck from 16.0
CPU minutes at tt to about 22, the measurements from about 3 to 4 CPU
minutes a bench to 5 to 7, and the wake bench from 14.2 to 22.7. Three changes hold CI under
200: the wake bench runs outside CI (``make wake``, its rows on the pending
list), the data offset run times one line against ``clk_pi`` instead of
against a second line held at code 64 (25 CPU seconds at tt against 62 to
74), and the clocked pulse run warms up 8 clock periods instead of the 9
first used with the lines (7 were used until the front end's resize, which
left one slicer clock edge too few at ss_cold; clocked pulse warm-up note). A 27-stage line that cut the gate deck by a third and the
lane deck by about 7 % was tried and not kept (clock tree offset-line note).

The lane deck finds its operating point by source stepping alone, because
ngspice tries gmin stepping first, which failed at ff_cold before source
stepping found the point and took three times the iterations at tt (lane
gmin-stepping note). In the ``lane`` bench at tt the lane deck took 20.2 CPU
minutes with this change (f81363b) against 22.5 without it (40f9993), its
operating point 23 s against 72, and every printed figure was the same. At
ff_cold (f81363b) the lane deck took 24.8 CPU minutes and its operating point
50 s, 536 Newton iterations against 3,179 by gmin stepping first. These runs
shared the machine with other work.

Benches outside CI
------------------

The benches below cost more than CI's total can hold beside the lane, so they
run as make targets, and the rows that only they measure stay on the pending
list. Their CPU below was
measured with the machine shared, which inflates it somewhat.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - CPU minutes
   * - ``make pi-sweep``
     - the 64 interpolator codes through the clock chain, each held 4
       periods after a 20 ns warm-up, at each corner
     - 31.0 (tt), 24.7 (ss_hot), 27.1 (ss_cold), 36.6 (ff_cold)
   * - ``make trim-s5``
     - the 16 samples trimmed at each end of the temperature range and
       measured at the other
     - 31.9 in all: 0.7 to 1.0 a sample for the search at -40 C, 0.5 to 0.7
       at 125 C, 0.2 to 0.5 for each residual (two at a time)
   * - ``make trim-ss-cold``
     - the trim bench's 16 samples at ss_cold
     - 0.6 to 1.0 a sample on its first run, which stopped on the bench's tt
       read times (Trim page)
   * - ``make wake``
     - the wake bench at tt: bias settling and the four code decks, one
       ngspice run at a time
     - 22.7 (each code deck 5.6)
   * - ``make wake-sweep``
     - 10 enable times across 1 ns at each of the 4 wake codes
     - 185.7
   * - ``make crossed``
     - each block deck once at each crossing
     - 0.2 to 9 a deck and corner

The plan gave the interpolator bench 4 CPU minutes a corner, the trim bench
8 for its 16 samples and the wake bench 10. The interpolator's deck holds
about 1,050 MOSFETs (pi_core alone 393), and each code must be held 4
periods to settle within about 2 ps, so a sweep simulates about 300 ns.

The trim bench is now in ``signoff/lane.toml``. Its 16 samples at tt took
12.2 CPU minutes (35 to 63 CPU seconds a sample, two at a time on a loaded
machine), with kit buffers in place of the clock tree and the channel as its
DC resistance (Trim page). The trim bit-order fault is now held to the slicer
bench's middle-step row, so it reruns the slicer deck at the four corners and
no longer the trim bench's 16 samples. The slicer deck now measures four
slicers at four codes in place of one slicer at two, at 129 to 188 CPU
seconds a corner against 126 at tt before, and with its fault it took 21.5
CPU minutes over the four corners (slicer trim-span note). Neither has been
through a clean-clone CI run yet. Against the last one at 182.5 CPU minutes
they add about 25 CPU minutes (the trim bench's 12.2 and the slicer deck's
growth and fault, about 13), which would take CI over its 200.

The trim bench and its fault were put into CI once (clean clone of 9b23769).
By their own prints the 16 samples took 21.4 CPU minutes and the fault's 16
samples 30.4, and the whole of ``.ci/run`` took 200.4 CPU minutes and 45.7
minutes of wall time, over the limit, so both were taken out again. The fault
was also not counted as caught there (Trim page). The wake bench ran in CI
at 14.2 CPU minutes before the clock tree had its offset lines, each of its
four code decks simulating 98 ns of 880 MOSFETs; the lines add about 410
MOSFETs and many edges a period to each deck.
