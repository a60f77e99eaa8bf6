CPU
===

CI must finish within 120 minutes on a machine with two cores, so the whole of
``.ci/run`` is held to 200 CPU minutes (user plus system). ``.ci/run`` prints
its own total at the end. The figures below are from one run of ``.ci/run``
on a clean clone with an empty HOME, on 8 cores: 195.1 CPU minutes and
34.2 minutes of wall time, with the verdict SIGNOFF OPEN.

The lane and model benches print their own CPU, which includes every ngspice
run and model run that they wait for. The block measurements are part of both.

.. list-table:: CPU minutes of the lane and model benches
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``lane``, whole bench
     - 23.4
     - 19.5
     - 24.6
     - 28.1
   * - of which the transistor lane deck
     - 18.7
     - 16.1
     - 20.0
     - 24.6
   * - of which the block measurements
     - 4.6
     - 3.3
     - 4.6
     - 3.4
   * - ``model``, whole bench
     - 4.6
     - 3.4
     - 4.7
     - 3.6

The planted level DAC fault reruns the ``model`` bench at its row's two
corners, 3.2 CPU minutes at ss_hot and 2.6 at ss_cold (it stops early,
because the link never trains). The lane and model benches come to 117.7 CPU
minutes with that fault.

The other 77.4 CPU minutes of the run are the build (Verilator, g++), the
project's tests, the ``logic`` bench (about 0.5 CPU minutes, and about as much
again for the sign-swap fault, which rebuilds the logic in its copy), the
``channel`` bench at tt, and the ``slicer`` and ``gate`` benches at four
corners. Those two do not print their CPU. Measured on their own with
``/usr/bin/time signoff sim signoff/lane.toml gate`` while the CI run above
shared the machine, the ``gate`` bench took 16.2 CPU minutes at tt and 14.0
at ss_hot, so it takes most of the remainder: its 60 transients of 9.7 ns
each at a 5 ps maximum step, at every corner, are the largest cost left
against the few CPU minutes that the plan gives the deck benches together.
