Lane: run time
==============

The lane bench runs the whole lane on transistors once per corner, at the
trims, interpolator code and level that the logic settled to on the model.
The bench took 92 CPU minutes at tt before. Of these, 75 were the final
135 ns lane deck, which ran its transient twice, and the rest were the
bench's own searches on transistors. CI holds the whole sign-off to 200 CPU
minutes, which leaves about 21 CPU minutes for the transistor lane at each
corner.

Cuts
----

.. list-table::
   :header-rows: 1

   * - Cut
     - Before
     - After
     - Effect
   * - The ``.control`` block ends in ``quit``
     - a batch deck with ``.meas`` lines ran the transient again after the
       block
     - one transient
     - half of the lane deck (the ``.meas`` results still print)
   * - Searches leave the bench
     - trim search (5 short runs), an eye-centre run without the
       deserialisers, the level DAC sweep, and a second lane at a
       corrected code
     - codes from ``lastrack_model train``
     - the 17 CPU minutes outside the lane deck
   * - Operating point instead of power-up
     - 45 ns from zero before the measured bits
     - an operating point and 12 ns of settling (see the note on the
       operating point)
     - about 30 ns of transient
   * - The bench's own kit cells go
     - 2,941 MOSFETs
     - 2,393 MOSFETs
     - 19 % of the cost of each ns
   * - Compared stretch
     - 11 words of preamble, 16 compared, 3 more and a 12 ns tail (135 ns)
     - 8 preamble bits, 128 compared bits (87.7 ns)
     - 135 ns to 87.7 ns with the cut above
   * - ``.save`` of the vectors read
     - every node
     - 26 vectors
     - 4 % CPU and 40 % memory

The kit cells were stand-ins, so each became what it stood for. A static
control is a register output at rest, which is a DC level through 2 kohm.
The eight TX gearbox flops became PWL sources through 2 kohm with 80 ps
edges, each changing 150 ps after a rising ``ck250`` edge. The bench checks
that ``ck250`` falls, where tx_serialiser captures, at least 0.8 ns from
those changes (1.79 ns at tt, 2.07 ns at ss_cold) and fails otherwise. The
logic's input flops on the 16 deserialiser outputs are their D pin, 1.55 fF
as a kit ``cparasitic``, and ``ck250`` and ``ck125`` carry 22.4 fF (eight
flop clock pins) and 3.7 fF (a clock buffer).

The simulated time is set by the pipeline, not by the settling. Bit 0
reaches the slicer inputs about 5.9 ns after the first ``ck250`` edge, and a
decision reaches the logic's capture edge 8 to 12 ns after the slicer makes
it. The deck therefore runs to 87.7 ns, which leaves 140 compared bits at tt
and at ss_cold. The last 4 ns are kept because rx_clock_divider has no
reset, so the word boundary, and with it the last group of eight bits that
arrives in time, can move by a few bits between corners.

The step (20 ps), ``trtol`` (7) and ``reltol`` (1e-3) are those of the
earlier bench. ``reltol`` 2e-3 would save about 12 % for 1 to 2 mV at the
sampling instants, and it is not used.

The 20 ps step caps most time steps, and each corner of the bench clock's PWL
sources (four a period) is a breakpoint after which ngspice cuts the step to
2 ps and doubles it back. Three changes were tried on the first 20 ns of the
tt deck and compared with it at the slicer clocks' rising edges:

.. list-table::
   :header-rows: 1

   * - Change
     - Time points
     - Transient iterations
     - ``dp - dn`` at the edges
     - Edges moved
   * - Bench clock as B sources of time, the same waveform without breakpoints
     - 16 % fewer
     - 10 % fewer
     - up to 1.3 mV
     - up to 6 ps
   * - 30 ps step
     - 5 % fewer
     - 1 % fewer
     - up to 3.1 mV
     - up to 17 ps
   * - ``itl4`` 30
     - the same
     - the same
     - none
     - none

None is used. Without the breakpoints the clock's corners fall between time
points, and the slicer clocks' edges moved by a different amount in each
period, up to 6 ps. The whole tt deck with the B sources took 25,777
transient iterations against 28,464 and 100 s less transient CPU. Its eye
height moved by 0.18 mV, its eye width by 0.0019 UI and its energy by
0.003 pJ/b, with the same 135 bits and no error, but ``dp - dn`` at single
slicer clock edges moved by up to 1.9 mV, as much as ``reltol`` 2e-3 moves it.

Cost follows the device count. With the two error deserialisers (456 of the
deck's 2,863 MOSFETs) replaced by capacitors on the nets they load, the
first 20 ns at tt took 14 % less transient CPU at the same time points. That
changes the lane, so it was measured only.

Result
------

.. list-table:: Lane deck, ngspice user plus system CPU
   :header-rows: 1

   * - Corner
     - Codes (pi, trims, level)
     - Simulated
     - CPU (min)
     - Of which operating point (s)
   * - tt
     - 17, 15, 32
     - 87.7 ns
     - 16.4
     - 34
   * - ss_cold
     - 0, 15, 31
     - 87.7 ns
     - 18.8
     - 47
   * - tt, whole bench
     - 62, 12, 19 from the model
     - 87.7 ns
     - 16.9
     -
   * - ss_cold, whole bench
     - 48, 13 and 14, 22 from the model
     - 87.7 ns
     - 19.1
     - 47

The first two runs took their codes from one earlier run at each corner and
used rx_front_end before its resize. The last two are the ``lane`` bench
itself after the resize. Every run compared 140 bits with no error. The
block measurements took 2.9 CPU minutes at tt and 4.0 at ss_cold and the
model well under a second, so the whole bench cost about 20 and 23 CPU
minutes. The operating point comes from ngspice's ``rusage``, in 2 ns runs
of the same deck for the first two rows. At tt the lane deck cost 11.2 CPU
seconds a simulated ns, against 17 before.
