Block interfaces
================

Every leaf block is one subcircuit in ``cells/NAME.spice`` with the ports below,
in this order. Supplies come last as ``vdd vss``. NMOS bodies go to ``vss`` and
PMOS bodies to ``vdd`` unless a cell says otherwise. Devices are ``sg13_lv_nmos``
and ``sg13_lv_pmos`` with junction areas and perimeters, resistors are ``rppd``
(body to ``vss``) and capacitors ``cap_cmim``. Digital controls are CMOS levels
from kit standard cells, and each cell makes the complements it needs.

Wire loads between blocks are placed by the level files in ``top/``, as the
kit's ``cparasitic`` at 0.15 fF per um. A cell carries its own load only on
inner nets longer than 10 um.

Transmitter
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Behaviour
   * - tx_clock_input
     - ``ckref_p ckref_n ck1g ck1g_b vdd vss``
     - 1 GHz bench clock at 0.6 V common mode, 600 mVppd differential, 50 ohm
       per side, to rail-to-rail ``ck1g`` and its complement, duty 50 +/- 2 %.
   * - tx_clock_divider
     - ``ck1g ck1g_b rst ck500 ck500_b ck250 ck250_b ck125 ck125_b vdd vss``
     - Three divide-by-2 stages. ``rst`` (high) is the power-up reset and holds
       ``ck500``, ``ck250`` and ``ck125`` low. After it falls, ``ck500`` rises
       on the first rising ``ck1g`` edge, ``ck250`` on that same edge and then
       every fourth, ``ck125`` on that same edge and then every eighth.
   * - tx_serialiser
     - ``d0 d1 d2 d3 ck250 ck250_b ck500 ck500_b out vdd vss``
     - 4:1 at 1 Gb/s. ``d[3:0]`` change after rising ``ck250`` and are retimed
       on falling ``ck250``. ``out`` shows ``d0``, ``d1``, ``d2``, ``d3`` of one
       word in consecutive 1 ns slots. Each slot starts on a rising ``ck1g``
       edge (a ``ck500`` edge).
   * - tx_mux2
     - ``in_a in_b ck ck_b out out_b vdd vss``
     - Half-rate 2:1 on ``ck1g``. In every 1 ns slot ``out`` carries ``in_a``
       and then ``in_b`` of that same slot, each for 500 ps. The clock lane's
       copy has ``in_a`` at ``fwd_en`` and ``in_b`` at 0.
   * - tx_sst
     - ``d d_b park mid out_p out_n vdd vss``
     - SST driver, 50 ohm per side, two equal segments per line. ``out_p``
       follows ``d``. ``mid`` drives both lines to VDD/2 at 50 ohm. ``park``
       pulls both lines low and wins over ``mid``.

Package
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Behaviour
   * - pad_esd
     - ``pad vdd vss``
     - Kit ``diodevdd_2kv`` and ``diodevss_2kv`` with ``cparasitic`` to 200 fF
       at 0.6 V.
   * - channel_12mm
     - ``txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n ref``
     - Four-conductor coupled RLGC ladder, 100 ohm differential when
       lossless, 5.0 dB at 1 GHz, ``ref`` is the package ground (``vss``).

The 100 ohm of channel_12mm is the pair's lossless differential impedance.
Nearly all of its 5 dB at 1 GHz is conductor loss. The ladder's skin model
gives 4.75 ohm a line at DC and about 75 ohm at 1 GHz over 12 mm, so in band
the pair behaves as an RC line and its impedance is far above 100 ohm. The ``channel`` bench prints it beside the loss as the
magnitude of the differential characteristic impedance of the data pair,
taken as the geometric mean of its input impedance with the far end open and
shorted (``zdiff_ohm`` at 1 GHz, ``zdiff_100mhz_ohm`` at 100 MHz).

.. list-table:: Data pair at tt, schematic (``signoff sim signoff/lane.toml channel --corner tt``)
   :header-rows: 1

   * - Figure
     - Value
   * - Loss at 1 GHz between 100 ohm ports (``il_db``)
     - 5.01 dB
   * - Differential impedance at 1 GHz (``zdiff_ohm``)
     - 219.5 ohm, phase -16 degrees
   * - Differential impedance at 100 MHz (``zdiff_100mhz_ohm``)
     - 369.6 ohm, phase -21 degrees
   * - Sdd11 at 1 GHz with 100 ohm at the far end
     - -6.0 dB
   * - DC resistance of one line
     - 4.75 ohm

About 220 ohm at 1 GHz is what a 12 mm line with 5 dB of conductor loss
must have, so the figure describes the loss and is no fault of the ladder.
With the conductor resistance set to zero in a copy of the cell, the same
method reads 99.4 ohm at 1 GHz. Because the line is mismatched to the
100 ohm ports, part of the 5 dB is reflection (Sdd11 is -6 dB).

Receiver
--------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Behaviour
   * - rx_front_end
     - ``in_p in_n en ib out_p out_n vdd vss``
     - Termination, current sense and peaking load. Output common mode 0.85
       to 0.95 V, DC-coupled to the slicers, falling about 0.2 mV/K so that
       the slicers' overdrive follows their threshold. Output offset at most
       8 mV sigma at 27 C and its change from -40 C to 125 C at most 3 mV
       sigma (rows ``fe_offset`` and ``fe_offset_drift``). Every current sink
       and source stays at least 50 mV out of triode at the locked corners
       (row ``fe_headroom``). The load peaks the response by about 2.7 dB
       near 0.8 GHz at tt. ``en`` low removes its bias.
   * - rx_polyphase
     - ``in_p in_n ib i_p i_n q_p q_n vdd vss``
     - AC-coupled CML driver and two-stage RC polyphase filter, ``q`` lags
       ``i`` by 90 degrees.
   * - pi_input_buffer
     - ``i_p i_n q_p q_n ib oi_p oi_n oq_p oq_n vdd vss``
     - Linear, band-limited, re-biased CML buffers, about +/-250 mV into
       pi_core, third harmonic at most 5 %.
   * - pi_core
     - ``i_p i_n q_p q_n w0 .. w15 sign_i sign_q ib out_p out_n vdd vss``
     - 16 unit currents. Unit ``k`` goes to the I pair when ``w[k]`` is 1,
       else to the Q pair. ``sign_i`` and ``sign_q`` high keep each pair's
       polarity, low invert it.
   * - pi_output_buffer
     - ``in_p in_n park ib clk_pi clk_pi_b vdd vss``
     - CML gain stage and AC-coupled CMOS converter with hysteresis, duty
       50 +/- 2 %. ``park`` forces ``clk_pi`` low.
   * - rx_clock_tree
     - ``clk_pi clk_pi_b en offd0 .. offd6 offo0 .. offo6 ck_de ck_do ck_ee
       ck_eo ck_div vdd vss``
     - Latch-based gate on ``en`` (``rxck_en``) that passes whole pulses only.
       ``ck_de`` and ``ck_ee`` follow ``clk_pi``, ``ck_do`` and ``ck_eo``
       follow ``clk_pi_b``, ``ck_div`` follows ``clk_pi``. Gated, every output
       rests low. ``offd[6:0]`` and ``offo[6:0]`` (``offset_de`` and
       ``offset_do``, LSB first) delay ``ck_de`` against ``ck_ee`` and
       ``ck_do`` against ``ck_eo``: zero at code 64, rising with the code,
       at least -340 to +340 ps at ff_cold. ``ck_ee``, ``ck_eo`` and
       ``ck_div`` pass matched lines held at code 64.
   * - slicer
     - ``in_p in_n th_p th_n clk xp xn q qb vdd vss``
     - StrongARM, deciding on rising ``clk``. ``q`` is 1 when
       ``(in_p - in_n) > (th_p - th_n)``. ``xp`` and ``xn`` are the integration
       nodes on the ``in_p`` and ``in_n`` sides, for slicer_trim. An SR latch
       holds ``q`` until the next decision.
   * - slicer_trim
     - ``xp xn t0 t1 t2 t3 t4 vdd vss``
     - 5-bit binary cap_cmim DAC. Code 31 moves the slicer's threshold up by
       at least 40 mV at the slicer input, code 0 down by at least 40 mV, and
       the threshold rises with the code.
   * - level_dac
     - ``l0 l1 l2 l3 l4 l5 ib lv_p lv_n ref vdd vss``
     - 6-bit rppd ladder. ``lv_p - lv_n`` rises from 0 at code 0 and reaches
       1.25 times the largest main cursor at code 63. ``ref`` is the zero
       threshold for the data slicers' threshold pairs. All three sit near the
       front end's output common mode.
   * - rx_deserialiser
     - ``d ck ck_ref late rclk_500 rclk_500_b rclk_250 rclk_250_b q0 q1 q2 q3 vdd vss``
     - ``d`` is the output of the slicer clocked by ``ck``. It is retimed on
       the next rising ``ck_ref``, directly while ``late`` is high and from a
       latch that holds it while ``ck`` is high when ``late`` is low. Two 1:2
       stages on ``ck_ref`` follow. A data deserialiser takes the error
       slicer's clock of its parity as ``ck_ref`` and the MSB of its offset
       code as ``late``. An error deserialiser takes its own clock and ``late``
       high. ``q[3:0]`` are launched on falling ``rclk_250``, ``q0`` the
       earliest decision.
   * - rx_clock_divider
     - ``ck rclk_500 rclk_500_b rclk_250 rclk_250_b rclk_125 vdd vss``
     - ``ck`` (``ck_div``) divided by 2, 4 and 8, with no reset.
   * - bias
     - ``iref en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss``
     - Takes the 50 uA bench current into ``iref``. Each ``ib_*`` sources
       50 uA into a diode-connected NMOS of its block (0.4 to 0.9 V at the
       pin). ``en`` low stops every output and keeps the reference branch on.

Data slicers' clock offset
--------------------------

rx_clock_tree carries four delay lines behind its gate. The data slicers'
clocks pass two of them, at ``offd[6:0]`` and ``offo[6:0]``; the error
slicers' clocks and the divider's pass the other two, the same lines with
their bits wired to code 64. The offset ``ck_de - ck_ee`` (and ``ck_do -
ck_eo``) is therefore zero near code 64 at every corner and follows the
process, supply and temperature of the lines.

Each line is an input buffer and 24 cap-loaded inverters (0.55u/1.1u) in
pairs, with buffers between the pairs, 37 stages in all. A loaded stage
carries binary-weighted unit MIMs (1.14u x 1.14u) of one bit: bit 6 is four
pairs of 8-unit stages, bit 5 two pairs, bit 4 one pair, bits 3 to 1 one
pair of 4, 2 and 1 units, and bit 0 one stage of 1 unit, 127 units in all.
No stage carries more than 8 units, so that each settles within the half period at ss_hot. A node that
rests low switches its MIMs to ``vss`` through NMOS and a node that rests
high to ``vdd`` through PMOS on the inverted bit, so that an off MIM's plate
rests at its node's rail and the first edge after the gate opens is not
shortened. The offset rises by one step a code. An edge in flight when the
code changes sees the old loads before its stage and the new ones after it,
so its delay lies between the two codes' delays; that follows from the
line's structure and was not simulated. The logic changes a code at most once
a word.

The block deck (``benches/blocks/rx_clock_tree.sp``, schematic, both lines
loaded by a slicer with its trim, the deserialiser clock pin and 60 um of
wire) gave:

.. list-table:: Data offset of rx_clock_tree, schematic
   :header-rows: 1

   * - Corner
     - Code 0 (ps)
     - Code 127 (ps)
     - Mean step (ps)
     - Steps against the mean
     - ck_ee delay from clk_pi (ns)
   * - tt
     - -580.5
     - +569.4
     - 9.07
     - 0.61 to 1.19
     - 1.96
   * - ss_hot
     - -924.8
     - +904.2
     - 14.41
     - 0.74 to 1.18
     - 2.87
   * - ss_cold
     - -926.8
     - +911.5
     - 14.48
     - 0.75 to 1.12
     - 2.82
   * - ff_cold
     - -360.1
     - +352.9
     - 5.61
     - 0.67 to 1.21
     - 1.35

The steps are those of the curve superposed from code 0 and each bit's own
run, which lies within 2.3 ps of the runs at codes 127 and 85, and ``ck_do -
ck_eo`` lies within 1 ps of ``ck_de - ck_ee`` at the measured codes. Every step
is positive, so the offset is monotonic. The range is set by the eye scan, which must reach both edges
of the eye from the loop's lock: the lock lies up to 110 ps late of the eye
centre at ss_hot and 67 ps early at ff_cold, and the eye is about 470 ps
wide, so the scan needs about -340 to +340 ps at ff_cold, where a unit is
worth least. The model reads the measured curve as ``data_offset_ps``
(``benches/measure.py``, the same superposition). The tree draws 2.28 to
2.50 mA from ``vdd_tree`` at 1 GHz, of which the four lines take most
(clock tree offset-line note).

Order of the bits
-----------------

The 8 bits of one ``clk_250`` cycle are sent as ``tx_even[0]``,
``tx_odd[0]``, ``tx_even[1]``, ``tx_odd[1]`` and so on to ``tx_odd[3]``.
At a rising ``rclk_250`` the sixteen deserialiser outputs hold, in time order,
``de.q0``, ``do.q0``, ``de.q1``, ``do.q1`` to ``do.q3`` for the data slicers,
and the same for the error slicers. Even and odd slicers decide 500 ps apart.

Interpolator code
-----------------

The 6-bit code ``c`` gives a quadrant ``c / 16`` and a step ``n = c mod 16``.
The phase rises by about 5.625 degrees of the 1 GHz clock per code.

.. list-table::
   :header-rows: 1

   * - Quadrant
     - Units on the I pair
     - ``sign_i``
     - ``sign_q``
     - Output
   * - 0
     - 16 - n
     - 1
     - 1
     - (16 - n) I + n Q
   * - 1
     - n
     - 0
     - 1
     - (16 - n) Q - n I
   * - 2
     - 16 - n
     - 0
     - 0
     - -(16 - n) I - n Q
   * - 3
     - n
     - 1
     - 0
     - n I - (16 - n) Q

The units on the I pair are ``w0`` upwards (thermometer code), so a weight is
zero wherever a sign bit changes.

Wire loads
----------

.. list-table::
   :header-rows: 1

   * - Route
     - Length (um)
   * - pad to front end
     - 50
   * - data front end to the four slicers
     - 60
   * - clock front end to rx_polyphase
     - 40
   * - pi_output_buffer to rx_clock_tree
     - 20
   * - rx_clock_tree to each slicer and the divider
     - 60
   * - rx_deserialiser to the logic's edge
     - 100
   * - tx_clock_divider to the serialisers and muxes
     - 60
   * - each bias line
     - 100
   * - other nets between neighbouring blocks
     - 20
