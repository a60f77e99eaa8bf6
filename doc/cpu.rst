CPU
===

CI must finish within 120 minutes on a machine with two cores, so the whole of
``.ci/run`` is held to 200 CPU minutes (user plus system). ``.ci/run`` prints
its own total at the end.

The figures below are from one run of ``.ci/run`` on a clean clone of 6fb839c
with an empty HOME, on 8 cores with nothing else running: 111.1 CPU minutes
and 21.8 minutes of wall time, with the verdict SIGNOFF OPEN. Two more runs on
clean clones whose benches are the same, also alone on the machine, took 93.2
CPU minutes (3332500) and 88.9 (6fb839c, 17.4 minutes of wall time). The
highest of the three leaves 44 % of the 200 free.

The lane and model benches print their own CPU, which includes every
ngspice run and model run that they wait for. The block measurements are part
of the lane and model benches.

.. list-table:: CPU minutes of the command benches in CI (clean clone of 6fb839c, 111.1 in all)
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``lane``, whole bench
     - 15.2
     - 12.5
     - 16.0
     - 18.4
   * - of which the transistor lane deck
     - 12.6
     - 9.9
     - 11.9
     - 14.9
   * - ``model``, whole bench
     - 2.7
     - 2.7
     - 4.3
     - 3.5

By their own ``cpu total`` lines the block measurements took 2.4 to 4.0 CPU
minutes a bench, of which the two pulse runs 1.4 to 2.4 and the data offset
run about 0.25. The trim bench's 16 samples took 7.5 CPU minutes by their
``trim: N CPU minutes`` lines, 0.38 to 0.56 a sample, and the ``frontend``
bench's 44 runs about 1.5 by their own lines. The planted level DAC fault
reruns the ``model`` bench at its row's two corners, 2.7 CPU minutes at ss_hot
and 4.2 at ss_cold. The ``channel``, ``slicer`` and ``gate`` decks do not
print their CPU; the rest of the 111.1, about 20 CPU minutes, is those decks,
the slicer deck's rerun for the trim bit-order fault, the build (Verilator,
g++), the project's tests and the ``logic`` bench with its sign-swap fault.

The ``wake`` bench was not in CI in that run. It is now, and ``make wake``
ran it alone on 6fb839c in 11.5 CPU minutes (Wake page), which would have
taken that run to about 123.

Earlier runs
------------

Earlier clean-clone runs took more. One of 50f99e5 took 181.0 CPU minutes and
40.2 minutes of wall time; one of 5f495fb, whose tree differs from 50f99e5
only in documents and the pending list's reasons, 155.9 and 36.0 with the same
figures; and one of 821c372 (a measurement script tidied, its decks
byte-identical) 182.5 and 40.6. In the 50f99e5 run the lane benches took 28.4,
24.6, 26.2 and 34.2 CPU minutes at tt, ss_hot, ss_cold and ff_cold (lane decks
21.8, 19.6, 20.3 and 28.6), the model benches 7.0, 5.7, 6.3 and 6.1, and the
block measurements 4.8 to 6.6 a bench. Measured on their own with
``/usr/bin/time signoff sim`` while other runs shared the machine, the
``gate`` deck took 322, 312 and 283 CPU seconds at ss_hot, ss_cold and
ff_cold (about 90 before the offset lines).

A clean clone of cea9729, whose CI benches are those of 6fb839c but for an
argument dropped from one of the trim bench's functions (e72fc06) and the
logic bench's parameter file measured again (39df761), took 224.6 CPU
minutes and 45.4 minutes of wall time, over the 200. A 64-code
interpolator run and a measurement run shared the machine for most of it. Its
lane benches took 30.4, 24.7, 31.8 and 35.3 CPU minutes (lane decks 25.1,
19.7, 22.9 and 27.9), about twice those of the 6fb839c run, and its model
benches 5.5, 5.5, 8.8 and 7.4. Whether the machine under that run was also
slower than the one under the 6fb839c run was not recorded, so the CPU
figures on this page are compared within one run, and a figure from an
earlier run says which run it is from.

The clock tree's offset lines (Blocks page) raised the lane deck from 16.0
CPU minutes at tt to about 22, the measurements from about 3 to 4 CPU
minutes a bench to 5 to 7, and the wake bench from 14.2 to 22.7, in runs
that shared the machine. Three changes held CI under 200 then: the wake bench
ran outside CI (``make wake``, its rows on the pending list, until the
6fb839c run showed the room for it), the data offset run times one line against ``clk_pi`` instead of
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

The benches below run as make targets, outside CI, and the rows that only
they measure stay on the pending list. They were left out while CI stood near
or over its 200 CPU minutes. Their CPU below was measured with the machine
shared, before the 6fb839c run, and is not comparable with that run's
figures (Earlier runs). The 64-code interpolator sweep at the four corners
would take 119.4 CPU minutes by these figures.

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

The trim bench runs in CI (``signoff/lane.toml``), where its 16 samples
took 7.5 CPU minutes in the 6fb839c run, with kit buffers in place of the
clock tree and the channel as its DC resistance (Trim page). The trim
bit-order fault is held to the slicer bench's middle-step row, which is
judged at tt, so it reruns the slicer deck at tt alone and not the trim
bench's 16 samples. The slicer deck measures four slicers at four codes; on
a loaded machine it took 129 to 188 CPU seconds a corner (slicer trim-span
note).

The trim bench and its fault were put into CI once (clean clone of 9b23769).
By their own prints the 16 samples took 21.4 CPU minutes and the fault's 16
samples 30.4, and the whole of ``.ci/run`` took 200.4 CPU minutes and 45.7
minutes of wall time, over the limit, so both were taken out again. The fault
was also not counted as caught there (Trim page). The trim bench came back
into CI later, with the fault moved to the slicer deck as above. The wake bench ran in CI
at 14.2 CPU minutes before the clock tree had its offset lines, each of its
four code decks simulating 98 ns of 880 MOSFETs; the lines add about 410
MOSFETs and many edges a period to each deck.
