CPU
===

CI must finish within 120 minutes on a machine with two cores, so the whole of
``.ci/run`` is held to 200 CPU minutes (user plus system). ``.ci/run`` prints
its own total at the end. The figures below are from one run of ``.ci/run``
on a clean clone of c671c74 with an empty HOME, on 8 cores: 133.7 CPU minutes
and 28.9 minutes of wall time, with the verdict SIGNOFF OPEN. Other runs of
the same benches took 147.3 CPU minutes (c9fd091) and 159.7 CPU minutes and
35.3 minutes of wall time (b953fef, whose tree differs from c671c74 only in
its documents), so the totals move by up to about 20 % from run to run.

The lane, model and wake benches print their own CPU, which includes every
ngspice run and model run that they wait for. The block measurements are part
of the lane and model benches.

.. list-table:: CPU minutes of the command benches in CI
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``lane``, whole bench
     - 20.5
     - 17.4
     - 22.0
     - 24.7
   * - of which the transistor lane deck
     - 16.0
     - 13.9
     - 17.5
     - 21.1
   * - ``model``, whole bench
     - 4.7
     - 3.5
     - 4.5
     - 3.5
   * - ``wake`` (tt only)
     - 13.6
     -
     -
     -

The planted level DAC fault reruns the ``model`` bench at its row's two
corners, 2.3 CPU minutes at ss_hot and 3.0 at ss_cold. The ``wake`` bench's
four code decks took 3.2 to 3.7 CPU minutes each and its bias settling 0.3. The ``channel``, ``slicer`` and ``gate`` decks do not print their
CPU. Measured on their own with ``/usr/bin/time signoff sim`` while other runs
shared the machine, the ``gate`` deck took 80.6, 88.6, 93.1 and 94.1 CPU
seconds at tt, ss_hot, ss_cold and ff_cold (about 15 CPU minutes a corner
before its sweep became one transient), the ``slicer`` deck 112.8, 63.9,
111.9 and 133.7 CPU seconds, and the ``channel`` deck 2.3 CPU seconds at tt.
The rest of the run is the build (Verilator, g++), the project's tests and the
``logic`` bench with its sign-swap fault.

Benches outside CI
------------------

Three benches cost more than CI's total can hold beside the lane, so they run
as make targets, and their rows stay on the pending list. Their CPU below was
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
   * - ``make trim-samples``
     - the offset trim search, its rounding step and the offsets, over 16
       mismatch samples at tt
     - 1.9 to 2.1 a sample, 31.6 in all (three at a time)
   * - ``make trim-s5``
     - the 16 samples trimmed at -40 C and measured at 125 C
     - 0.7 to 0.9 a sample cold, 0.4 to 0.9 hot
   * - ``make wake-sweep``
     - 10 enable times across 1 ns at each of the 4 wake codes
     - 185.7
   * - ``make crossed``
     - each block deck once at each crossing
     - 0.2 to 9 a deck and corner

The plan gave the interpolator bench 4 CPU minutes a corner, the trim bench
8 for its 16 samples and the wake bench 10. The interpolator's deck holds
about 1,050 MOSFETs (pi_core alone 393), and each code must be held 4
periods to settle within about 2 ps, so a sweep simulates about 300 ns. The
trim search takes 24 decisions, one a clock edge, the rounding step a
``.noise`` run of the front end, and the three offset ramps 31 to 45 ns more,
at 1.4 to 1.7 CPU seconds a simulated nanosecond. Its planted fault reruns the
16 samples at 2.7 to 3.1 CPU minutes each (samples 1 and 2).

The trim bench and its fault were put into CI once (clean clone of 9b23769).
By their own prints the 16 samples took 21.4 CPU minutes and the fault's 16
samples 30.4, and the whole of ``.ci/run`` took 200.4 CPU minutes and 45.7
minutes of wall time, over the limit, so both were taken out again. The fault
was also not counted as caught there (Trim page). The wake bench runs in CI at 14.2 CPU minutes
(18.2 with the machine shared), each of its four code decks simulating 98 ns
of 880 MOSFETs.
