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

Centring the data slicers
-------------------------

The Mueller-Muller loop locks where the first pre-cursor and post-cursor are
equal, which the front end's peaking moves against the eye centre from corner
to corner. Three ways of putting the data slicers on their eye centre were
weighed on the model before the circuit was built (``lastrack_model
compare``, then with a straight stand-in offset curve of 6.25 ps a code),
each trained with 0.3 UIpp at 2 MHz, the drift and the seed's random slicer
offsets on. The table is the same comparison on the parameters of the
``model`` bench at each corner before the front end's resize, with the clock tree's measured
offset curve; the distance is ``centre_distance_ps`` and the tolerance
``jtol_uipp`` by the method above:

* lock: the data slicers at the loop's lock, with the offset overridden at
  code 64;
* delay: a trimmed delay on each data slicer's clock, set by CENTRE;
* second interpolator: the data slicers on an interpolator of their own, its
  code the loop's code plus an offset set by CENTRE (the measured
  interpolator curve, one interpolator code an offset code).

.. list-table:: Distance from the eye centre (ps) and jitter tolerance (UIpp), model
   :header-rows: 1

   * - Corner
     - lock
     - delay
     - second interpolator
     - its offset's wander (ps)
   * - tt
     - 59.5, 0.44
     - 2.5, 0.39
     - 9.0, 0.39
     - 26.4
   * - ss_hot
     - 129.5, 0.16
     - 14.5, 0.55
     - 6.5, 0.55
     - 28.7
   * - ss_cold
     - 94.0, 0.46
     - 8.0, 0.55
     - 22.0, 0.55
     - 28.8
   * - ff_cold
     - 76.5, 0.28
     - 2.0, 0.49
     - 22.5, 0.50
     - 15.0

At the lock the tolerance falls to 0.16 UIpp at ss_hot and 0.28 at ff_cold,
under the specification's 0.3. Both offsets bring the slicers within 23 ps of
the centre and the tolerance to 0.39 UIpp or more. The second interpolator
holds an offset in interpolator codes, whose width in time changes round the
circle, so its offset wanders by 15 to 29 ps as drift turns the loop's code
(the wander column, the largest change of the held offset over the 64 loop
codes); the delay's offset does not move with the loop's code. The delay was
built: two delay lines in rx_clock_tree (Blocks page) instead of a second
interpolator, its polyphase load and its bias. At ss_hot the delay lands
14.5 ps from the centre, about one step of its curve there (14.4 ps), against
6.5 ps for the second interpolator, which lands 22 ps away at ss_cold and
ff_cold.

A peaking trim, which moves the pulse's own zero instead, was weighed from
pulses measured with the front end's 20 fF capacitor across each
active-inductor gate resistor at about 55 fF (about 2 dB less peaking at
1 GHz) and 6 fF (about 2 dB more). No single setting narrows the spread of
the lock against the eye centre, -110.8 ps at ss_hot to +67.4 ps at ff_cold
with the present capacitor, because more peaking moves every corner the same
way; the best setting is the present one at tt, ss_cold and ff_cold and the
smaller capacitor at ss_hot. With the smaller capacitor the centre moves
165 ps between ss_cold and ss_hot at one setting, against 24.7 ps with the
present one, so a setting held from a cold bring-up would be far off when hot.
The smaller capacitor also failed to reach READY at ss_cold under 0.3 UIpp.
These figures come from ``lastrack_model bathtub`` at 1e-12 on parameters
measured on the schematic with each capacitor, as scratch runs that were not
kept; the peaking trim was not built.

Tracking and the carried centre
-------------------------------

``lastrack_model track`` holds the link at READY for 12,500 words with the
drift off and prints the clock's phase against the data, with no sinusoidal
jitter (wander) and with 0.3 UIpp at 2 MHz (tracking). The proportional path
in 64ths of a code (``LOOP_GAINS`` 0x0113) cuts the wander of the earlier
whole-step path (``--loop-gains 278``) to about two thirds, and tracks 0.3 UIpp
about as well at the slow corners but less well at tt and ff_cold (model, on
the parameters of the ``model`` bench at each corner before the front end's resize):

.. list-table:: Clock phase against the data (ps rms, peak to peak in brackets), model
   :header-rows: 1

   * - Corner
     - wander, 0x0113
     - wander, 278
     - tracking, 0x0113
     - tracking, 278
   * - tt
     - 10.4 (71.8)
     - 16.1 (106.2)
     - 40.4 (253.8)
     - 31.5 (237.9)
   * - ss_hot
     - 11.8 (76.4)
     - 17.8 (112.2)
     - 27.6 (209.0)
     - 21.8 (195.3)
   * - ss_cold
     - 12.1 (78.3)
     - 17.5 (96.9)
     - 20.7 (180.5)
     - 20.4 (191.3)
   * - ff_cold
     - 8.3 (60.4)
     - 12.8 (89.1)
     - 53.5 (227.3)
     - 37.1 (214.2)

The jitter tolerance at 0x0113 is 0.39, 0.55, 0.55 and 0.49 UIpp at tt,
ss_hot, ss_cold and ff_cold (the ``model`` bench).

CENTRE runs once at bring-up, and the data offsets are held through idle and
wake, so a part centred cold and heated keeps a centre that the lock has
moved from (the design review's case W3). ``lastrack_model carry`` trains on
one parameter file under 0.3 UIpp with drift and random offsets, then brings
the link up on another with the trims and data offsets held and reports the
data slicers' distance from their eye centre and the error rate estimate over
200,000 decisions at 0.3 UIpp. Trained at ss_cold (codes 58 and 57, 8.0 ps
from the centre there) and run at ss_hot, the slicers sample 74.0 ps late of
the centre, with the eye at 1e-12 from -293 to +145 ps of the sampling
instant and an estimate of 5.1e-231. Trained at ss_hot (codes 56 and 55,
14.5 ps from the centre there) and run at ss_cold, they sample 30.5 ps early
of it, with an estimate of 4.0e-266. The carried centre costs margin but not
errors at 0.3 UIpp; a tracking burst that repeats CENTRE is not built.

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
