Link model
==========

The link model is a bit-by-bit C++ simulator built around the Verilated
``lastrack_logic``. It runs the logic's own bring-up, loop, level adaptation
and idle control against a slicer-input waveform made from block measurements
at one corner, and it gives the figures of the ``model`` bench: the codes that
the lane runs at, the jitter tolerance and the wake time. Every figure that it
prints comes from the model, and it prints its assumptions with them.

Building and running
--------------------

``make model`` verilates the logic (``RTL_SOURCES``) and builds
``build/bin/lastrack_model``. ``make model-test`` runs the model's own tests,
and ``make model-all PARAMS=FILE`` runs the whole bench on one parameter file
(the synthetic file when none is given).

.. list-table::
   :header-rows: 1

   * - Command
     - Prints
   * - ``train --params FILE [--seed N] [--trace CSV]``
     - pi_code, trim_de, trim_do, trim_ee, trim_eo, level_code, data_offset,
       level_margin_codes, model_eye_height_mv, model_eye_width_ui,
       centre_distance_ps
   * - ``jtol --params FILE``
     - jtol_uipp, bringup_uipp
   * - ``wake --params FILE``
     - wake_words
   * - ``track --params FILE``
     - wander_ps_rms, wander_ps_pp, tracking_ps_rms, tracking_ps_pp
   * - ``all --params FILE``
     - train, jtol and wake
   * - ``carry --params FILE --trained FILE``
     - carry_distance_ps, carry_error_rate: trained on one file, brought up on
       the other with the trims and data offset held
   * - ``compare --params FILE``
     - lock_distance_ps, lock_jtol_uipp, delay_distance_ps, delay_jtol_uipp,
       interpolator_distance_ps, interpolator_jtol_uipp,
       interpolator_offset_ps, interpolator_wander_ps
   * - ``eye --params FILE --sent BITS --first N --last M [--pi-code C --trim-de T --trim-do T --offset-de O --offset-do O]``
     - eye_height_mv, eye_width_ui, eye_lag_ns, with the clock's ripple and
       kicks at code C (0 when not given), the data slicers at trims T (16
       when not given) and at clock offsets O (64 when not given)
   * - ``bathtub --params FILE``
     - error rate against sampling phase at the trained codes, as CSV

Every command but ``eye`` and ``bathtub`` takes ``--loop-gains N`` to write
LOOP_GAINS after reset.
``doc/plots/training.py`` and ``doc/plots/bathtub.py`` draw the training trace
and the bathtub from the program (matplotlib is needed).

What the model takes from ngspice
---------------------------------

The parameter file holds, for one corner, the clean data pulse response (the
slicers present but unclocked), the all-zeros baseline at the slicer inputs
from a de clock edge (clock-pair crosstalk and the zero decisions' kickback
included), the kick of one decision of 1 from its pair's clock edge, each
slicer's clock edge at code 0, the slicer's sampling lag, the interpolator's
phase at all 64 codes, the trim and level DAC curves referred to the slicer
input, the input-referred noise, the bias settling time, and the data
slicers' clock offset against the error slicers' at each of the 128 offset
codes. Every clock edge is measured with both offset codes at 64, where the
offset is 0.

``benches/measure.py`` takes the clean pulse from a run with the slicers at
rest, and the baseline and the kick from a run with the slicers clocked at code
0. The kick is the clocked run less the clean pulse over 500 ps from the clock
edge whose decision lies nearest the pulse's peak. The clocked slicers load the
front end and delay the pulse by about 4 ps, so the clean pulse is moved by the
delay that fits the clocked run before the kick.

The trim curve is taken as ``benches/slicer.sp`` takes its span: the even data
slicer is driven by the data front end from a line at ``mid``, with the four
slicers and the level DAC of ``rx_data`` present and ee clocked with de. Codes
0 and 31 are bisected, and the curve between them is a straight line. The
sampling lag and the threshold pair's gain come from slicers fed from sources
through the front end's output resistance and capacitance, and the lag's step
is centred on those slicers' own threshold at code 16 (measure trim-curve
note).
The reader is strict: a missing, repeated, unknown or unreadable key, or an
array of the wrong length, stops the program. The file
``tests/cases/model_synthetic.params`` is synthetic (an RC-like channel with
peaking, written by ``tests/cases/model_synthetic.py``) and is used only by
the tests.

How the link is simulated
-------------------------

Time runs in picoseconds with one event queue, so a run is repeatable for a
given seed. On a tie the TX clocks go first.

* The TX clocks are ideal: ``clk_word`` at 8 ns and ``clk_250`` at 4 ns, both
  rising at time zero. The 8 bits read after each ``clk_250`` rising edge
  leave the line one per UI, the first 4 ns later. ``sst_mid`` and
  ``sst_park`` put the line at zero differential (half a bit), and ``fwd_en``
  starts and stops the forwarded clock with the same latency.
* The decisions see d(t) = mean of the baseline + sum of b(j) q(t - t(j)),
  the superposition of the clean pulse response. A slicer's kickback comes
  after its decision and is part of the slicer whose threshold and lag were
  measured with it present, so it stays out of the decisions.
* The waveform at the slicer inputs, which the eye figures take, rides on the
  clock: v(t) = d(t) + baseline(t - t(de)) - its mean + sum of kick(t - t(k)),
  with t(de) the de clock edges at the code in use and t(k) the clock edges of
  the data decisions of 1 (taken on d(t) against the data slicer's threshold).
  Both pairs take the one measured kick, and the error slicers' own decisions
  do not move it. The ripple and the kicks are placed at the data slicers'
  own clock edges, with their offsets. They were measured with every slicer
  clocked at one phase, so a data slicer's kick that now falls before the error
  slicers' decisions is not in those decisions.
* The clock's rising edge n falls at n ns plus the de clock edge, the
  interpolator phase of the decoded code, whole turns of the code past 63,
  the sinusoidal jitter (A/2 UI, 2 MHz), the drift ramp (0.2 UI per 100 us,
  also through idle) and a seeded Gaussian random jitter of 0.01 UI rms per
  edge. do and eo decide on the falling edge, each at its own measured edge.
  The code comes from decoding ``pi_w``, ``pi_sign_i`` and ``pi_sign_q``; a
  pattern that gives no code stops the run once the clock runs.
* Each slicer decides at its edge plus the sampling lag, and a data slicer
  also at its clock offset (``offset_de`` or ``offset_do``). The data and
  error decisions of one bit land in the same deserialiser slot, as the
  deserialiser's hand-over on the error clock makes them. Data slicers compare
  against the threshold of their trim code plus their own random offset,
  error slicers also add the level DAC, and every decision gets seeded
  Gaussian noise. Until the bias has settled the decisions are random.
* ``rxck_en`` passes two flops on the falling edge of the ungated clock and
  a gate latch, so only whole pulses pass; ``pi_park`` holds the clock low.
  The divider has no reset and starts from a state drawn from the seed. It
  counts the pulses that pass, and ``rclk_250`` and ``rclk_125`` are /4 and /8
  of that count. The deserialisers launch the decisions of the last four
  pulses on ``rclk_250`` falling, and the logic takes them on its rising
  edge.

What the model adds and leaves out
----------------------------------

The model adds the random, sinusoidal and drift jitter, the slicers' random
offsets (drawn with 8 mV sigma from the seed until the mismatch run provides
them) and the divider's power-up state. It leaves out the clock path's whole
nanoseconds of delay (the edges are known modulo 1 ns), the settling of the
AC-coupled clock path after the forwarded clock restarts, duty-cycle error
beyond the measured edges, the slicers' metastability and any nonlinearity of
the front end. It relies on the front end being linear enough for pulse
responses to superpose.

Error rate and jitter tolerance
-------------------------------

For each data decision the model takes the noiseless sample at the decision
instant without the random jitter, its signed margin to the slicer's
threshold and the waveform's slope there. The error rate estimate is the mean
of Q(margin / sigma) over the decisions, with sigma the root sum of squares of
the noise and the random jitter times the slope. This is an estimate, not a
count of errors.

The jitter tolerance is measured on the locked link, as a receiver is
measured. Each of 4 seeds and 4 phases of the sinusoid (16 runs) brings the
link up with 0.01 UIpp at 2 MHz, the drift and the random jitter on, and the
seed's random slicer offsets. The amplitude is then raised by 0.01 UIpp at a
zero crossing of the sinusoid, 32 words are let settle, and the error rate is
estimated over the next 625 words (5 us, 10 periods of the sinusoid, 10,000
data decisions) while user words are sent. A point passes at 1e-12 or below.
``jtol_uipp`` is the largest amplitude below which every point of every run
passes, so a run counts only up to its first failure, and a pass above a
failure never lifts the figure. A run stops at its first failure or at the
lowest failure found so far, because higher points cannot change the figure,
and the grid ends at 0.55 UIpp.

The bring-up tolerance, ``bringup_uipp``, is its own figure: each of the 4
seeds is brought up anew at each amplitude of the 0.01 UIpp grid from 0.25 to
0.50 UIpp, with the drift on, and the figure is the largest amplitude below
which every seed reaches READY. Amplitudes below 0.25 UIpp are not run for
it; every jitter tolerance run reaches READY at 0.01 UIpp.

The ``train`` command trains under the transistor lane's own conditions: no
sinusoidal jitter, no drift and no random slicer offsets, with the random
jitter and the noise on, because the lane has no mismatch and runs without
jitter. ``all`` trains under the model bench's conditions (0.3 UIpp, drift
and random offsets on) for its level margin and ``centre_distance_ps``.
Either reports the codes at ``tx_ready``. Its pi_code is the code nearest the
loop's mean phase over its last 256 words, which takes out the sinusoidal
jitter and the drift. ``centre_distance_ps`` is the larger distance of de and
do from the centre of its own eye at 1e-12, from bathtubs (voltage noise only,
1 ps steps) at the trained trims and offsets and at the loop's mean phase. When
the link never reaches ``tx_ready``, ``train`` fails, and ``all`` prints the
codes that the logic held, a tolerance of 0 and no ``wake_words``. The eye figures are taken at the data slicers' own instants for those
codes over PRBS7 on the waveform at the slicer inputs, with the ripple and the
kicks at that code, the height as the lowest one less the highest zero and the
width as the opening at each slicer's threshold, the clock edges held where the
code puts them. The bathtub and the error rate take the decisions' waveform.

Wake
----

After ``tx_ready`` and 2,000 words of traffic the link goes idle for 40 us,
long enough for a tracking burst, and leaves idle at one of 8 instants spread
over the 2 MHz period, with jitter and drift on. Each instant runs three times:
as it comes, with one divider edge gained and with one lost at the gate's
first pulse. No slip is assumed otherwise, because the divider's phase after
wake follows from the pulses that pass the gate. ``wake_words`` is the worst
count of word clocks from the first clock edge that sees ``idle_req`` low to
the first valid received word that is the next word taken for sending. Each
valid word is matched against the next word taken and both are dropped, so a
wrong word counts once and the words after it are judged on their own.

Using the model in a testbench
------------------------------

``model/link.hpp`` wraps the logic and the channel in ``lastrack::Link``.
You construct it from a parameter file and ``LinkOptions`` (seed, slicer
offsets, jitter, drift, a gained or lost edge at the next wake), step it by
word clocks, drive and read the port and the registers, and read the analog
codes and the time. For the decision-to-code latency, ``rx_groups()`` records
each ``rclk_250`` rising edge with the instant of the last decision that it
hands over, and ``code_changes()`` records each code change at its
``rclk_125`` edge. Build with ``MODEL_INCLUDES`` and link with
``MODEL_LIBRARIES`` from ``mk/model.mk``.
