Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/`` with one top,
``lastrack_logic``. It trains the link, sends and receives the user's words,
runs the timing and level loops, and takes the link in and out of idle. The
same sources compile in Verilator, Icarus (``iverilog -g2012``) and Yosys
(``read_slang``), and ``RTL_SOURCES`` in ``mk/logic.mk`` lists them in order,
top last. Only the reset test runs in Icarus, because Icarus 13 evaluates a
port connection that compares a signal with a constant of an imported package
wrongly (``.a(s == K)`` gives 0 or x where s equals K, while the same
comparison through a wire gives 1), so in Icarus the deframer never sees a
marker sent; the logic's function is simulated in Verilator.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Job
   * - ``lastrack_pkg``
     -
     - Register addresses, states, marker words and the PRBS step function
   * - ``bringup_sequencer``
     - clk_word
     - RESET, BIAS, OFFSET_CAL, ACQUIRE, CENTRE, ALIGN, READY and FAULT, with the
       time-outs, the lock rule and the eye scan
   * - ``offset_calibration``
     - clk_word
     - Successive approximation of the four trims, rounding step, density check
       and retries
   * - ``decision_counter``
     - rclk_125
     - Ones count of one slicer over 64 decisions for each calibration vote, and
       the counts of de against ee and do against eo decisions that disagree
       over 64 words for each step of the eye scan
   * - ``idle_control``
     - clk_word
     - Idle entry, wake, tracking bursts, re-framing on a mode change, ``tx_ready``
       and the registered controls to the analog blocks
   * - ``tx_gearbox``
     - clk_word, clk_250
     - Word source, additive scrambler, and the 16 to 8 bit gearbox
   * - ``prbs_generator``
     - clk_word
     - PRBS7 and PRBS31 test patterns
   * - ``rx_gearbox``
     - rclk_250, rclk_125
     - Capture of the decisions, 16 data and 16 error bits a word, and the marker
       search at all 16 offsets
   * - ``timing_loop``
     - rclk_125
     - Mueller-Muller detector and the proportional-integral phase accumulator
   * - ``pi_decoder``
     - rclk_125
     - Interpolator code to ``pi_w``, ``pi_sign_i`` and ``pi_sign_q``
   * - ``level_adapt``
     - rclk_125
     - Sign-sign adaptation of the error-slicer level, held at 0 during the eye
       scan
   * - ``rx_fifo``
     - rclk_125 to clk_word
     - Four entries with Gray-coded pointers
   * - ``rx_deframer``
     - clk_word
     - Descrambling, ``rx_word`` and ``rx_valid``, boundary and slip check
   * - ``prbs_checker``
     - clk_word
     - Self-synchronising PRBS7 and PRBS31 checker with a saturating error count
   * - ``register_block``
     - clk_word
     - The register map below
   * - ``reset_synchronizer``, ``sync_bits``, ``sync_bus``
     -
     - Reset release, two-flop synchronisers and the quasi-static bus synchroniser

Clock domains
-------------

``clk_word`` (125 MHz) runs the sequencer, calibration, idle control, the
registers and the read side of the FIFO. The transmit gearbox launches
``tx_even`` and ``tx_odd`` on ``clk_250``. The recovered ``rclk_125`` runs the
receive gearbox, the timing loop, level adaptation and the interpolator
decoder ahead of the FIFO, and the first half of each word is captured on
``rclk_250``. Every output to an analog block comes from a flop. The
interpolator code and the level change on ``rclk_125``, every other control on
``clk_word``.

``rst_n`` resets the logic asynchronously. Each domain releases it through its
own two-flop synchroniser, so the recovered domain stays in reset until
``rclk_125`` runs.

.. list-table:: Crossings
   :header-rows: 1

   * - Signals
     - Direction
     - Method
   * - Loop enable, freeze, calibrate, scan, gains, overrides and the held code,
       search and count requests
     - clk_word to rclk_125
     - ``sync_bus``: three flops, taken when two resolved samples agree
   * - Interpolator code and level
     - rclk_125 to clk_word
     - Gray code through ``sync_bits``; each moves one step at a time
   * - Freeze acknowledge, count done, level at full scale
     - rclk_125 to clk_word
     - ``sync_bits``
   * - Vote or scan count
     - rclk_125 to clk_word
     - Held stable before its done toggle flips
   * - Received words
     - rclk_125 to clk_word
     - ``rx_fifo``

Bring-up
--------

After reset the sequencer starts by itself while CONTROL.run is set. Clearing
run returns it to RESET with the bias off and both drivers parked, and setting
it again trains the link from the start.

.. list-table::
   :header-rows: 1

   * - State
     - What happens
     - Time-out (words)
   * - RESET
     - Everything off, drivers parked
     -
   * - BIAS
     - ``bias_en`` rises and the drivers leave park with the data lane at
       ``mid``. ``fwd_en`` rises at word 13. Lasts 16 words
     -
   * - OFFSET_CAL
     - ``pi_park`` falls, then ``rxck_en`` rises. The level is held at 0 and the
       loops are frozen. After 8 words the four trims are calibrated
     - 4096 (TIMEOUT_CAL)
   * - ACQUIRE
     - ``mid`` is released and the TX sends scrambled zeros. The timing loop and
       the level adapt until the lock rule holds
     - 16384 (TIMEOUT_ACQUIRE)
   * - CENTRE
     - The data slicers' clock offsets are set to their eye centres by the eye
       scan below. Skipped while DATA_OFFSET is overridden
     - 16384 (TIMEOUT_CENTRE)
   * - ALIGN
     - The receiver is armed, one marker pair is sent, and the sequencer waits
       for it at the read side, retrying every 49 words
     - 1024 (TIMEOUT_ALIGN)
   * - READY
     - User words or the test pattern flow, and ``idle_control`` runs idle and wake
     -
   * - FAULT
     - Entered from any time-out. The controls and codes hold, STATUS records
       the state that timed out and, for OFFSET_CAL, the slicer being calibrated
     -

The lock rule is judged on windows of 256 words. A window is steady when the
interpolator code's net travel across it, unwrapped across 63 and 0, is at
most 24 codes either way, the level has moved by at most 2 codes across it,
and the level is at least 4. Two steady windows in a row end ACQUIRE. The rule
looks at the net travel and not at the span, because sinusoidal jitter at
0.36 UIpp legitimately sweeps the code over 10 to 14 codes inside a window,
while a loop that slips a cycle travels 64 codes. The travel is followed word
by word because a loop that slips cycles returns to the same code after each
turn: comparing only the codes at the window's ends took such a loop for
locked, and every word after ALIGN then arrived shifted by the bits slipped.
The sequencer also sums the unwrapped code over each window, and the mean of
the last window is the code at which the eye scan holds the loop.

Eye scan
--------

The Mueller-Muller loop locks where the pulse's first pre-cursor and
post-cursor are equal, which is not the eye centre, so CENTRE moves the data
slicers instead of the loop. The clocks of de and do each pass a delay in
rx_clock_tree set by its own 7-bit code (``offset_de``, ``offset_do``), and
the error slicers' clocks a matched fixed delay equal to that at code 64, so
code 64 samples with the error slicers and each code moves one data slicer by
one step of its delay. Each data slicer is centred on its own, so the duty
error of the even and odd clocks is not split between them.

The scan finds each data slicer's two eye edges as offset codes and sets its
offset to their mean. While a step is measured the loop is held at the mean
phase of the window before it, the level is held at 0 so that the error
slicers decide every bit at the loop's phase, and ``decision_counter`` counts
the bits where de disagrees with ee and where do disagrees with eo over 64
words. Each count waits two words after the request, so the dwell of a step
covers a whole period of the 2 MHz jitter and both edges are smeared alike. A
step is open for a data slicer when at most 2 of its 512 bits disagree.

Each edge is searched by halving, de and do side by side. The range end is
tried first, and an open range end starts the scan again. The search then
halves the span between the last open and the first closed distance from code
64, which takes seven steps. The edges are found in the order early, late,
late, early. Before each search the loop runs again for 32 words, its code is
averaged over 256 words, and it is held at that mean, code and 64ths: the
interpolator override moves between the code and the one above so that its
mean is the held phase. The drift of the data against the held clock then
acts only over the seven steps of one search. Each offset is set to the
rounded mean of its four edges. A pair of edges less than 8 codes apart means
that the held error slicers left the eye, and the scan starts again. A scan
that cannot complete runs into TIMEOUT_CENTRE and FAULT. CENTRE takes about
3,000 words.

The delay's steps are equal within the figures on the Blocks page, so the
midpoint of two edge codes is the midpoint of the two edges in time. The
codes found are trained codes: DATA_OFFSET reads them, an override replaces
them, idle holds them, and a wake never scans again. CENTRE and CENTRE_ODD
keep the first early and late edges found, and CENTRE the number of scans
started again.

Holding the loop at the window's mean matters. The code follows the
sinusoidal jitter, so the code at any one word is off the loop's mean phase by
up to half the jitter, 75 ps at 0.3 UIpp, and a scan referred to that code
puts the data slicers off the centre by as much. A hold rounded to a whole
code is off by up to half a code, 8 to 10 ps. The error slicers must stay in
the eye while the loop is held, so the jitter at bring-up must stay below the
distance from the lock to the nearer eye edge. At ss_hot the lock lies about
110 ps from the late edge, which bounds the bring-up tolerance there (Model
page).

Offset calibration
------------------

Each slicer is calibrated in turn (de, do, ee, eo) with the data lane at
``mid`` and the level at 0. Every trim starts at code 16, so a slicer that
waits for its turn sits near its final code, and its kickback into the front
end, which its neighbours see, is near its final one too. The trim is found
from the MSB down. For each
trial bit the slicer's next 64 decisions are counted, after two words that
may still carry the old trim, and the bit stays when at least 33 are 1. At the
final code one more count checks the ones density. The search truncates: it
ends at the highest code whose threshold lies below the line, up to a step
below zero. A rounding step therefore counts 64 decisions once more at the
upper neighbour and keeps it when the two counts add up to more than 64. With
noise of sigma at the slicer the expected counts are 64 Q(t(c) / sigma) and
64 Q(t(c + 1) / sigma), whose sum exceeds 64 exactly when the threshold at
c + 1 lies nearer zero. The counts themselves move the code only where the
threshold at c + 1 lies within about two sigma of zero, so with a step
several times the noise most codes keep the truncation (Trim page, the
rounding step). Without noise the two counts are 64 and 0 and the truncated
code is kept. Code 31 has no upper
neighbour. While the trims are overridden, OFFSET_CAL ends at once. A slicer that ends at code
31 with at least 56 ones, or at code 0 with at most 8 ones, still has its
threshold on the wrong side of zero at the end of the range. That slicer is
searched again, so an offset beyond the trim range runs into the OFFSET_CAL
time-out and FAULT with the slicer named in STATUS. CAL_STATUS counts the
retries.

Timing loop
-----------

The detector forms z(k) = e(k)d(k-1) - e(k-1)d(k) in sign form for the 16
bit pairs of each word, the first pair using the last bit of the word before.
An error decision counts only where its own data decision is 1, because the
error slicers compare against +level. A positive sum means the slicers sample
early, and the code rises, which delays the sampling clock.

The loop's word is the two groups of eight decisions captured on the
``rclk_250`` edges before an ``rclk_125`` edge, so it ends half a word clock
before that edge. Summed over the word, the detector regroups by error
decision into z = d(15) - d(-1) + 4 times the sum over j = 0 to 14 of
e(j)d(j)(d(j-1) - d(j+1)), plus 2e(15)d(15)D(14) - 2e(-1)d(-1)D(0) with
D = 2d - 1. The same value therefore needs two counts in place of four. The
first group's early and late votes are counted while the second group is
captured, and the second group's in the half word before the ``rclk_125``
edge.

The sum z (-32 to 32), plus the signed detector bias of LOOP_GAINS, drives a
phase accumulator of 6 integer and 6 fractional bits. The proportional step is
z times (2 + kp[0]) << kp[3:1] 64ths of a code, limited to 256. The default kp
of 3 moves the code by 0.75 of a step for a saturated word (a sum near 8), so
a typical word does not move a whole code. The integrator adds z << (ki - 1)
each word and contributes its value divided by 256 in 64ths, limited to 128,
and ki = 0 clears it. The step is limited to
one code a word, and the decoder picks the pattern of the held code or its
neighbour. The code wraps from 63 to 0 freely, because the interpolator's
phase is continuous there.

The second group's counts and the filter share the half word between the
``rclk_250`` edge that captures that group and the ``rclk_125`` edge, and the
code leaves on that edge. The latency from a word's last decision to its code
change is therefore about 0.8 word clocks, which the bench measures. This
half-word path (4 ns) holds one count of seven, the vote sums, the shift and
limit, and the accumulator's adders.

With a pi override the accumulator walks to the override code one step a word,
and the loop continues from there when the override is cleared. The eye scan
holds the loop the same way at its averaged code. Freeze and a cleared loop
enable hold the accumulator and the integrator.

Level adaptation
----------------

Where d(k) is 1, an error decision of 1 votes the level up and 0 votes it
down. The votes are summed, and the level moves one code when the sum reaches
32 << decimation (LOOP_GAINS), so it moves at most once in several words. The
level saturates at 0 and 63, and a level at 63 sets STATUS.level_full.

Framing and scrambling
----------------------

The receiver finds the word boundary from a two-word marker (0x52E6, then
0xF2A followed by a mode nibble: 0x5 user, 0xA PRBS7, 0x3 PRBS31). The pair
has no border with itself or its other mode variants, so no window shifted by
1 to 31 bits can match it, and no 32-bit window of PRBS7 equals it. The search
runs at all 16 offsets, but only while armed. It is armed at ALIGN, on each
idle entry, and before a mode change.

User words are scrambled with PRBS31 (x^31 + x^28 + 1), additive and 16 bits a
word, restarted from all ones on the word after each marker. The read side
restarts its descrambler on the marker entry and steps it on every data entry,
so both stay in step as long as no word is lost. A mode change while READY
waits until every user word sent has been delivered, then sends a marker with
the new mode.

The FIFO writes one entry every ``rclk_125`` cycle and the read side takes
one entry a word once entries arrive. A reader that finds the FIFO empty after
it has started, or three entries behind, sets STATUS.fifo_error, and the
reader skips an entry in the second case. The reader restarts at every wake.

``tx_ready`` is high on ``clk_word`` exactly when ``tx_word`` is taken.
``rx_valid`` is high only for user words. The read side counts the words sent
after a marker ahead of the first user word and the user words not yet
delivered, so fill words, markers, the drain after the last user word and the
tracking bursts all arrive with ``rx_valid`` low.

Idle and wake
-------------

Raising ``idle_req`` while READY starts idle entry. The word presented in the
same word clock is still taken.

.. list-table::
   :header-rows: 1

   * - Step (words)
     - Action
   * - Entry
     - ``tx_ready`` falls. The TX sends scrambled zeros with the forwarded clock running
   * - Until drained
     - Every user word has left the FIFO (at most 64 words), then the freeze of
       the loop and the level is requested and the search is armed. The freeze
       is acknowledged through its synchroniser (at most 16 words)
   * - Close 0
     - ``rxck_en`` falls while the forwarded clock still runs
   * - Close 2
     - ``pi_park`` rises
   * - Close 4
     - ``fwd_en`` falls and the TX sends zeros
   * - Close 5
     - ``bias_en`` falls and both drivers park
   * - Wake 0
     - ``bias_en`` rises, the drivers leave park, the freeze is released
   * - Wake 13
     - ``fwd_en`` rises
   * - Wake 19
     - ``pi_park`` falls
   * - Wake 20
     - ``rxck_en`` rises and the FIFO read side restarts
   * - Wake 21
     - The loop resumes from its held state once ``rclk_125`` runs. The TX sends
       12 words of scrambled zeros
   * - Wake 33
     - Two marker words
   * - Wake 35
     - User words with ``tx_ready`` high

While ``idle_req`` stays high, the link wakes for a tracking burst after every
4000 words (32 us) of idle, when CONTROL.burst_enable is set. A burst follows
the wake steps to word 20, sends 64 words of scrambled zeros and a marker
pair, and enters idle again. If ``idle_req`` has fallen by then, the burst
carries on as a wake.

Idle never changes a code. The recovered domain stops, so the interpolator
code, the level, the integrator and the accumulator hold. Waking never
retrains. The sequencer stays in READY, and the trims are untouched.

Every marker records its boundary in STATUS. The first wake after ALIGN
learns the boundary's move across a restart of the divider (WAKE.learned_shift).
At each later wake, STATUS.slip is set when the move departs from the learned
one by more than the allowance. The allowance is 0 while the code is within 8
codes of the code at learning, and 2 bits (one ``clk_pi`` edge) once it has
moved further, because the gate's first pulse can then fall one edge apart.
A marker sent for a mode change, with no restart, must leave the boundary
where it was.

Registers
---------

The register port runs on ``clk_word``. A write takes effect on the clock
edge where ``reg_write`` is high, and ``reg_rdata`` is a combinational read
of ``reg_addr``. Unlisted addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [1:0] mode (0 user, 1 PRBS7, 2 PRBS31), [2] loop_enable, [3] level_enable,
       [4] pi_override, [5] level_override, [6] trim_override, [7] run,
       [8] burst_enable, [9] offset_override
     - 0x018C
     - read, write
   * - 0x01
     - STATUS
     - [2:0] state (0 RESET, 1 BIAS, 2 OFFSET_CAL, 3 ACQUIRE, 4 CENTRE, 5 ALIGN,
       6 READY, 7 FAULT), [3] idle, [6:4] fault phase (the state that timed
       out), [8:7] fault slicer (0 de, 1 do, 2 ee, 3 eo), [9] level_full,
       [10] slip, [11] fifo_error, [15:12] boundary found at the last marker
     - 0
     - read; writing 1 clears bits 9 to 11
   * - 0x02
     - PI_CODE
     - [5:0] interpolator code; a write sets the override code
     - 0
     - read, write
   * - 0x03 to 0x06
     - TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO
     - [4:0] trim at the slicer; a write sets the override trim
     - 0 (override value 16)
     - read, write
   * - 0x07
     - LEVEL
     - [5:0] level code; a write sets the override level
     - 0
     - read, write
   * - 0x08
     - LOOP_GAINS
     - [3:0] kp, [6:4] ki, [9:8] level decimation, [15:12] detector bias
       (signed, added to each word's sum)
     - 0x0113
     - read, write
   * - 0x09
     - ERROR_COUNT
     - [15:0] PRBS errors, saturating at 0xFFFF; any write clears it. A marker
       that changes the mode also clears it
     - 0
     - read, write
   * - 0x0A
     - TIMEOUT_CAL
     - [15:0] words
     - 4096
     - read, write
   * - 0x0B
     - TIMEOUT_ACQUIRE
     - [15:0] words
     - 16384
     - read, write
   * - 0x0C
     - TIMEOUT_ALIGN
     - [15:0] words
     - 1024
     - read, write
   * - 0x0D
     - WAKE
     - [3:0] boundary, [7:4] learned shift, [8] shift learned
     - 0
     - read
   * - 0x0E
     - WAKE_COUNT
     - [15:0] wakes from idle
     - 0
     - read
   * - 0x0F
     - BURST_COUNT
     - [15:0] tracking bursts
     - 0
     - read
   * - 0x10
     - CAL_STATUS
     - [1:0] slicer being calibrated, [2] calibration finished, [15:8] retries
     - 0
     - read
   * - 0x11
     - IDLE_STATUS
     - [2:0] idle state (0 run, 1 re-frame, 2 drain, 3 hold, 4 close, 5 idle, 6 wake)
     - 0
     - read
   * - 0x12
     - DATA_OFFSET
     - [6:0] de clock offset code, [14:8] do clock offset code; a write sets
       the override codes
     - 0x4040 (override value 0x4040)
     - read, write
   * - 0x13
     - TIMEOUT_CENTRE
     - [15:0] words
     - 16384
     - read, write
   * - 0x14
     - CENTRE
     - [6:0] first early edge of de, [13:7] first late edge of de,
       [15:14] scans started again (saturating at 3)
     - 0
     - read
   * - 0x15
     - CENTRE_ODD
     - [6:0] first early edge of do, [13:7] first late edge of do
     - 0
     - read

Overrides act while their CONTROL bit is set. The trim and offset overrides
apply on the next word, and the interpolator and level overrides walk to their
target one code a word. A trim override set before bring-up ends OFFSET_CAL at
once, and an offset override skips CENTRE.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make logic-lint``
     - Verilator ``--lint-only -Wall``. The only waivers cover the oldest 16
       bits of an extended PRBS history, which leave the register by design
   * - ``make logic-synth``
     - Yosys synthesis to the kit's typical standard-cell library, failing on
       any latch. It prints the cell, flop and latch counts
   * - ``make logic-reset``
     - The Icarus reset test. All inputs are driven, ``rst_n`` is pulsed, and
       every output bit is checked for 0 or 1 at every ``clk_word`` and
       ``rclk_125`` falling edge for 3000 word clocks after release. It prints
       ``reset_x`` and fails on any unknown bit
   * - ``python3 benches/logic.py``
     - The logic bench: the three checks above and the C++ cases on every
       ``tests/cases/model_*.params`` file. It prints ``failures``, ``cases``
       and ``reset_x``

The C++ cases in ``benches/logic/`` run the Verilated logic inside the link
model, with the loops closed through its channel, slicers and interpolator,
random jitter and the drift on.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - bring_up
     - READY with the trims and level inside their ranges, PRBS7 and PRBS31
       error-free over 96,000 bits each, the checker counting when two words
       are sampled at the eye edge, then 6000 user words received in order
   * - offset_beyond_range
     - +60 mV on de and -60 mV on eo: FAULT at the OFFSET_CAL time-out with the
       phase and the slicer in STATUS, retries counted, the search ending at
       the range end (R4)
   * - decision_to_code_latency
     - Level overridden to 63 (every error decision 0, so each word's sum is
       d(15) - d(-1)), kp 10 (a whole code a unit of the sum) and ki 0: every
       code step follows its word's sum
       with rising code for a positive sum, and the latency from the word's
       last decision to the code change is at most 2 word clocks (R1)
   * - wake_boundary
     - The first wake learns the shift, an ordinary wake lands on it with no
       slip, a wake with a gained divider edge lands 2 bits away and sets
       STATUS.slip, and words pass all three (R2, S3, V5)
   * - long_idle_bursts
     - 100 us of idle under drift: three bursts, the code follows the drift,
       no slip, and the first valid word within 64 words of the wake (R5)
   * - constant_words
     - 0x0000, 0xFFFF and 0x5555 for 100 us each under drift, received
       error-free while the code follows the drift (S1)
   * - last_word_before_idle
     - Every word up to the one taken with ``idle_req`` is received before
       ``rxck_en`` falls, with the forwarded clock still running (S2)
   * - ready_and_valid_around_idle
     - ``tx_ready`` low through idle and the burst, ``rx_valid`` low for the
       burst and markers, ``tx_ready`` rising at wake step 35, and the words
       sent straight after it received (S6)
   * - idle_keeps_codes
     - Codes held while idle, the wake opening at the held code and level, the
       trims and the data offset unchanged, the eye not scanned again, and the
       sequencer in READY throughout
   * - registers
     - Reset values, write and read-back, field masks, the four overrides
       (DATA_OFFSET reading each trained code between its first edges),
       loop enable, and clearing and setting run
   * - turning_code_not_locked
     - The code turned one code a word through ACQUIRE by the pi override, four
       turns a lock window: the sequencer stays in ACQUIRE, then reaches READY
       once the override is cleared
   * - sinusoidal_jitter
     - 0.3 UIpp at 2 MHz with random jitter and drift: READY, the code's
       unwrapped travel within 24 codes (no cycle slip), no FIFO error, and
       12,500 user words received in order
   * - bring_up_under_jitter
     - Six seeds brought up under 0.36 UIpp at 2 MHz with drift, each reaching
       READY (M2)
   * - centre_late_and_early
     - Four bring-ups with the drift off: as measured; with the data slicers'
       clocks moved against the error slicers' so that the loop locks 70 ps
       late and 70 ps early of their eye centre, where the offsets found must
       undo each within 2.5 steps; and with every clock edge moved so that the
       loop locks on code 16, the first of a quadrant. Each ends with both
       data slicers within 16 ps of their eye centres (M1, W1, W2)
   * - centre_timeout
     - A data offset range scaled to 0.3 of the measured one cannot hold the
       eye: FAULT at TIMEOUT_CENTRE with the phase CENTRE, scans started again,
       and the link stays in FAULT
   * - rounding_step
     - Trim thresholds placed 0.8 and 2.4 mV above the line's level at mid,
       3.2 mV a code, with 1.5 mV of noise: every trim at the code nearer
       zero, 16 where truncation keeps 15, and 15 where both keep it (M4)

The planted fault ``tests/faults/mm_sign_swap.patch`` swaps the signs of the
detector's terms. Applied to a copy of the tree, the bench on the measured tt
parameters reports 13 failed cases: the loop settles near the eye crossing, so
words are lost, the checker sees no change when two words are sampled at the
edge, wakes land on the wrong offsets, and the code slips cycles under jitter.

Every case passes on both parameter files (the synthetic one and the measured
tt one made by ``make model-params`` on this tree, after the front end's resize, run by hand). An earlier form of the
logic failed bring_up_under_jitter on the synthetic parameters, one seed of
six ending in FAULT at the CENTRE time-out; it passes on this tree.

Where the loop locks
--------------------

The loop locks where the detector's mean is zero, near h(1) = h(-1), and the
sign-sign detector has slope only within about 40 ps of that point. Elsewhere
each bit pair gives its full vote, so a word's sum sits near 8 whichever way
the phase is off. The front end's peaking changes h(1) over the corners, so
the lock moves against the eye centre: 65 ps late at tt, 110 ps late at
ss_hot, 85 ps late at ss_cold and 67 ps early at ff_cold (Model page). A
detector bias moves the lock only within that slope, and a bias large enough
for ss_hot put the loop on the flat of its characteristic, where it slipped
under 0.3 UIpp, so the bias stays 0 by default. The eye scan above leaves the
loop at its own zero and centres the data slicers instead.
