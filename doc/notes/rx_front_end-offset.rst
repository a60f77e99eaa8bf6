rx_front_end: output offset, drift, headroom and peaking
========================================================

The front end drives the four slicers directly, so its differential output
offset adds to every slicer's own and must be taken out by the slicers'
capacitor trims. The trims are found once, so the part of the offset that
moves with temperature stays. This note covers the redesign of the data front
end for a smaller offset and drift, and for headroom in every current sink and
source at the locked corners. It was done in two steps. The first redesign
(commit dca9d81) met the offset and headroom rows but lowered the peaking
frequency and left the drift 0.14 mV over its row. The second step split the
gate resistor and moved the level shift into a smaller resistor.

The figures come from the ``frontend`` bench (``benches/frontend.py``) on the
schematic. It runs the bias cell and ``rx_data`` (front end, level DAC and
slicers with their trims) from the line at mid, 50 ohm a side to half the
supply through the pads and 7.5 fF of wire, and reads operating points only.
Each sample reaches -40 C and 125 C by DC sweeps from 27 C inside one ngspice
run. The mismatch holds across temperature changes in a run: for one seed of
the old cell, a separate run at 27 C alone gave -35.1313 mV and one at 125 C
alone -26.1755 mV, the same to the last digit as a run with an operating point
at each of the three temperatures, and on another seed the DC sweeps agree
with those operating points within 0.1 uV. Headroom is Vds less the PSP
model's Vdsat (``vdss``) at the corner's own temperature and supply, over
every device whose gate is ``nbias``, ``pbias`` or the trim line ``ota``
(13 devices). The bench finds them in the netlist that signoff passes it and
names them by matching nodes and sizes against the cell, so renumbered
devices are still found. In these runs the netlist kept the schematic's names,
a copy with every device renamed mapped back to the same 13, and a run with
``--schematic`` gave the same 59.27 mV at ss_hot.

A cold operating point from zero needs source stepping in this deck, so each
sample starts at 27 C and skips the plain Newton start. The 40 samples and the
nominal run at tt took 186 CPU seconds (``/usr/bin/time`` around
``signoff sim``, with the machine loaded by other runs), and ss_hot, ss_cold
and ff_cold 6, 6 and 4 s more. The offset and drift rows hold at tt only,
because without mismatch every corner's offset is zero.

Cause
-----

In the old cell the level shift of each active-inductor load was 45 uA through
a 13.7 kohm gate resistor, drawn as 75 uA from a 6/0.5 um sink less about
30 uA returned by the trim. A current error in the small sink became a gate
voltage error of the load, and a run of the offset with only one group of
devices mismatched at a time gave 15.0 mV (sigma, 40 samples) from the
level-shift sinks and 9.5 mV from the loads. The loads' part came mostly from
the 2 nm length spread of a 0.13 um device, which no width can average out.
The gate resistors gave 3.2 mV and the trim devices 2.8 mV. These runs used a
reduced deck (bias cell, front end, line and pads). In quadrature the groups
give 18.6 mV against 24.9 mV with every device mismatched, so the split is a
guide to where the offset sits, not a budget.

The headroom was short at the slow corners because every sink and source ran
at a high current density and the nodes they feed sat low. At ss_hot the
common-gate sources were at 0.19 V, the level-shift sinks' drains at 0.21 V and
the replica's PMOS source had 0.21 V across it.

The first redesign used larger loads (36/0.26 um) and level-shift sinks
(72/4 um) and put the sink and trim drains on the load's gate. Their
capacitance sat beside the larger gate's own and lowered the zero of the
active inductor, so the response peaked by 5.4 dB at 0.40 GHz at tt where the old
cell peaked by 2.4 dB at 0.73 GHz. The drift was 3.14 mV sigma. Most of it
came from the level-shift sinks, whose current moves from 173 uA at ss_cold to
114 uA at ss_hot and whose current error acts across the whole shift
resistor.

Fix
---

Each gate resistor is now split in two. The 5 kohm shift resistor runs from
the output to a shift node that carries the level-shift sink and the trim
device, and a 1.5 kohm resistor runs from the shift node to the load's gate.
No DC current flows in the second resistor, so the gate sits at the shift
node's voltage. A 350 fF capacitor across the shift resistor makes the shift
node follow the output at the peaking frequency, so the active inductor is
set by the 1.5 kohm resistor and the load's gate alone, and the sink and trim
drains no longer slow it. The shift resistor fell from 6 to 5 kohm, so the
sink's current error gives less offset and drift and the trim returns about
45 uA at tt in place of 60. The smaller resistor also lets the gate follow
the output more closely at low frequency, which took 5 % of the gain at
10 MHz. The cross-coupled pair's degeneration fell from 1.2 to 0.95 kohm to
restore it.

.. list-table:: Devices changed
   :header-rows: 1

   * - Device
     - Old
     - New
     - Reason
   * - XMib, XMpfeed
     - 4/0.5 um
     - 8/0.5 um
     - half the current density on ``nbias``, every NMOS sink widened with it
   * - XMpdio, XMprep
     - 8/0.5 um
     - 32/0.5 um
     - a quarter of the density on ``pbias``
   * - XMbp, XMbn
     - 32/0.5 um
     - 128/0.5 um
     - 4 units of the new density
   * - XMsp, XMsn
     - 88/0.5 um
     - 144/0.5 um
     - 18 units, 0.85 mA, because the raised sources take less line current
   * - XMcp, XMcn, XMrep
     - 10, 0.9 um
     - 40, 3.6 um
     - a quarter of the density, so the raised sources leave the replica room
   * - XRrep
     - 4 kohm
     - 5 kohm
     - sources at 0.30 V at tt
   * - XMxp, XMxn
     - 5 um
     - 14 um
     - lower source-gate voltage, so the tails keep their headroom
   * - XRx
     - 2 kohm
     - 0.95 kohm
     - restores the low-frequency gain
   * - XMlp, XMln
     - 12/0.13 um
     - 36/0.26 um
     - half the length spread, a lower source-gate voltage for the sinks below
   * - XRgp, XRgn
     - 13.7 kohm, 0.5 um wide
     - 5 kohm, 1.5 um wide, output to shift node
     - 0.45 V of shift, better matching
   * - XRip, XRin
     - none
     - 1.5 kohm, shift node to gate
     - sets the inductance, keeps the sink and trim drains off the gate
   * - XCgp, XCgn
     - 14 fF
     - removed
     - the larger load gate takes its place
   * - XCbp, XCbn
     - 20 fF across the gate resistor
     - 350 fF across the shift resistor
     - the shift node follows the output at the peaking frequency
   * - XMlsp, XMlsn
     - 6/0.5 um, 75 uA, on the gate
     - 72/4 um, 137 uA, on the shift node
     - 96 times the area
   * - XMinjp, XMinjn
     - 16/0.5 um, on the gate
     - 64/1 um, on the shift node
     - matching and a lower trim offset
   * - XMota, XMotb
     - 4/0.5 um
     - 2/1 um
     - the pair stays saturated below the wider mirror
   * - XMopa, XMopb
     - 4/0.5 um
     - 16/0.5 um
     - ``otb`` near the trim gates' bias, for a small common-mode error
   * - XMrefd, XRref1, XRref2
     - 2/0.5 um, 12 and 17.2 kohm
     - 16/0.5 um, 10.2 and 19 kohm
     - the reference falls about 0.2 mV/K

The supply current of one front end rises from 1.81 to 1.95 mA at tt
(``benches/blocks/rx_front_end_ac.sp``), 0.16 mW. With the clock lane's front
end that is 0.33 mW, about 0.16 pJ/b at 2 Gb/s.

Results
-------

Offset and drift at tt, 40 samples, the old cell run through the same bench.
The split resistor alone (commit 6bf049d) leaves the operating point as it
was but adds two devices, so the bench draws a different set of mismatch
values. Its 2.62 mV of drift against 3.14 mV for the first redesign is
therefore a different sample, not an improvement. The final cell has the same
devices as the split alone, so those two columns use the same draws, and the
drift falls from 2.62 to 2.38 mV.

.. list-table:: ``signoff sim signoff/lane.toml frontend --corner tt --samples 40 -j 3`` (schematic)
   :header-rows: 1

   * - Figure
     - Old cell
     - First redesign
     - Split resistor alone
     - Final cell
     - Row
   * - Offset at 27 C, sigma
     - 25.2 mV
     - 4.31 mV
     - 4.66 mV
     - 4.55 mV
     - at most 8 mV
   * - Offset at 125 C less offset at -40 C, sigma
     - 14.4 mV
     - 3.14 mV
     - 2.62 mV
     - 2.38 mV
     - at most 3 mV
   * - Output common mode, sigma
     - 3.6 mV
     - 4.3 mV
     - 4.55 mV
     - 4.49 mV
     -

.. list-table:: Smallest headroom at each corner, nominal (``frontend`` bench)
   :header-rows: 1

   * - Corner
     - Old cell
     - First redesign
     - Final cell
   * - tt
     - 11.0 mV, XMsp
     - 129.7 mV, XMbp
     - 131.3 mV
   * - ss_hot
     - -79.3 mV, XMprep
     - 59.3 mV, XMprep
     - 59.3 mV
   * - ss_cold
     - -29.9 mV, XMprep
     - 90.8 mV, XMprep
     - 90.8 mV
   * - ff_cold
     - 55.9 mV, XMsp
     - 171.4 mV, XMsp
     - 171.4 mV
   * - ss at -40 C, 1.14 V, bcs (crossing)
     - -5.9 mV, XMprep
     - 112.1 mV, XMbp
     - not run
   * - ff at 125 C, 1.14 V, bcs (crossing)
     - -50.0 mV, XMsp
     - 84.5 mV, XMsp
     - not run

The bench gives the smallest headroom but not the device. In the reduced
design deck the final cell's smallest headroom is on the same devices as the
first redesign's, and the level-shift sinks keep 76 mV at ss_hot (81 mV
before, because the smaller shift resistor moves the shift node down).

The old cell's headroom comes from the bench's first version, which took an
operating point at each temperature in place of the DC sweeps. At ss_hot the
old cell had XMprep -79.3, XMsp -59.9, XMxtp -48.0, XMlsp -35.6
and XMbp -16.3 mV, and the first redesign 59.3, 87.5, 84.4, 81.1 and 82.7 mV.

The slicers' overdrive proxy is the output common mode less the threshold of a
10/0.13 um NMOS without mismatch at the same temperature (tt, 1.2 V). It was
not run again for the final cell.

.. list-table:: Overdrive proxy at tt
   :header-rows: 1

   * - Temperature
     - Old cell
     - First redesign
   * - -40 C
     - 438.1 mV
     - 444.3 mV
   * - 27 C
     - 454.8 mV
     - 454.3 mV
   * - 125 C
     - 490.6 mV
     - 478.6 mV

Small-signal figures come from ``frontend()`` of ``benches/measure.py``
(gain from the pins, output impedance of one side, noise at the slicer inputs)
and from ``benches/blocks/rx_front_end_ac.sp`` and
``benches/blocks/rx_front_end_superpose.sp``, all on the schematic.

.. list-table:: Small-signal figures: old cell, first redesign, final cell
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Output common mode (``fe_cm_v``)
     - 0.903, 0.902, 0.901 V
     - 0.862, 0.855, 0.852 V
     - 0.883, 0.891, 0.889 V
     - 0.935, 0.942, 0.941 V
   * - Gain at 10 MHz (``gain_10m``)
     - 0.346, 0.345, 0.344
     - 0.343, 0.326, 0.327
     - 0.336, 0.333, 0.326
     - 0.365, 0.357, 0.355
   * - Gain at 1 GHz (``gain_1g``)
     - 0.445, 0.452, 0.457
     - 0.329, 0.369, 0.374
     - 0.395, 0.387, 0.402
     - 0.541, 0.543, 0.527
   * - Output impedance at 10 MHz (``zout_10m``)
     - 475, 414, 412 ohm
     - 610, 435, 436 ohm
     - 494, 434, 424 ohm
     - 440, 387, 385 ohm
   * - Output impedance at 1 GHz (``zout_1g``)
     - 613, 544, 551 ohm
     - 588, 493, 500 ohm
     - 583, 505, 525 ohm
     - 652, 591, 573 ohm
   * - Noise at the slicer inputs (``noise_v``)
     - 1.51, 1.21, 0.93 mV
     - 1.20, 1.03, 0.85 mV
     - 1.19, 1.12, 0.84 mV
     - 1.83, 1.36, 0.97 mV
   * - Largest peaking (``rx_front_end_ac.sp``)
     - 2.4 dB at 0.73 GHz, 5.4 dB at 0.40 GHz, 2.7 dB at 0.76 GHz
     - 0.2 dB at 0.40 GHz, 4.0 dB at 0.33 GHz, 1.8 dB at 0.58 GHz
     - 1.7, 4.0, 2.0 dB at 0.63, 0.36, 0.83 GHz (reduced deck)
     - 3.5, 6.7, 3.5 dB at 0.87, 0.46, 0.83 GHz (reduced deck)
   * - Superposition error (``superpose_pct``)
     - 6.9, 7.7, 7.9 %
     - 7.3, 9.2, 8.3 %
     - 9.2, 10.3, 10.4 %
     - 8.2, 8.5, 9.2 %
   * - Main cursor (``main_cursor_mv``)
     - 371, 470, 393 mV
     - 293, 379, 333 mV
     - 338, 396, 332 mV
     - 432, 559, 447 mV
   * - Eye estimate (``eye_est_mv``)
     - 324, 308, 349 mV
     - 206, 240, 283 mV
     - 280, 268, 275 mV
     - 349, 388, 400 mV
   * - Supply current (``idd_ma``, ``rx_front_end_ac.sp`` at tt, reduced deck elsewhere)
     - 1.81, 1.95, 1.95 mA
     - 1.68, 1.90, 1.90 mA
     - 1.58, 1.77, 1.77 mA
     - 1.90, 2.05, 2.05 mA

The gain at 1 GHz at ss_hot was low in the old cell because its source sinks
were in triode there and took part of the signal current, and its peaking
there was small for the same reason. The final cell keeps the first
redesign's gain at ss_hot, so its 10 MHz gain stays 4.7 % under the old
cell's and its peak 1.6 dB over it. The AC deck found no operating point for
the old cell at ff_cold, and for the first redesign at ss_cold it fell back
to a transient operating point that had not finished after ten minutes, so
the peaking at those corners comes from the reduced deck of the design runs
(``rx_data`` with the line and pads, AC from 1 MHz to 10 GHz). The final cell
was not run through the AC deck at ss_cold, and its run at ff_cold was
stopped unfinished after five minutes.

What was tried
--------------

The design was iterated on a reduced deck (bias cell, front end, line and
pads) with 40 mismatch samples a step, and on ``rx_data`` at the corners for
headroom, common mode and gain.

- Doubling the source sinks and the common-gate devices with the source
  raised to 0.3 V first raised the common-gate current by 0.1 mA, because the
  line then carries less. The sinks went down to 18 units.
- Loads of 36/0.39 um needed so much gate drive that the level-shift sinks at
  ss_hot fell 132 mV into triode and the common-mode loop ran out of range
  (1.02 V at tt).
- Longer common-mode amplifier loads (8/2 um) put the amplifier's reference
  transistor into triode (60 mV across it at ss_hot), and the output common
  mode settled 44 mV below the reference. Wide, short loads with a long, narrow
  pair fixed it.
- Level-shift sinks of 28/1 um left 7 mV of offset from the sinks alone, and
  96/4 um sinks carried 194 uA, so that the trim had to return 118 uA and the
  drift grew. The 72/4 um sinks were kept.
- A reference diode of 16 um with the divider retuned first put the common
  mode at 0.851 V at ss_hot. The divider was moved up by 10 mV.
- Splitting the gate resistor with the sink on the middle node and the
  whole 6 kohm kept as the shift resistor, with the bridging capacitor across
  the whole resistor or across the second part only, lowered the peaking
  frequency further (5.0 to 14.3 dB at 0.26 to 0.48 GHz at tt). The capacitor
  has to bypass the shift resistor, not the gate resistor.
- Smaller loads (24/0.18 and 20/0.18 um) with smaller sinks and trim devices
  raised the peaking frequency, but the larger source-gate voltage put the
  level-shift sinks in triode at ss_hot (46 mV of headroom with 24/0.18 um
  loads, none with 20/0.18 um) and the common-mode loop ran out of range there
  (0.80 to 0.83 V).
- A 4.5 kohm shift resistor left the trim 10 uA at ss_hot and cost 7 % of the
  gain at 10 MHz. The 5 kohm resistor was kept.

Open items
----------

The superposition error is still above the old cell's at every corner
(7.9, 8.3, 10.4 and 9.2 % at tt, ss_hot, ss_cold and ff_cold against 6.9,
7.3, 9.2 and 8.2 %). It fell from the first redesign's at ss_hot and rose
at tt, ss_cold and ff_cold. The pulse's post-cursor is smaller than the first
redesign's at tt, ss_hot and ss_cold, and the eye estimate is larger at every
corner. With the cross-coupled pair's degeneration left at 1.2 kohm and the
5 kohm shift resistor, the error at tt was 7.5 % but the gain at 10 MHz 5 %
low (``rx_front_end_superpose`` at tt, reduced deck for the gain), so the
smaller degeneration adds part of the error.

The gain at 10 MHz at ss_hot stays 4.7 % under the old cell's (3 % allowed),
as in the first redesign, and at ss_cold and ff_cold it is 2.9 % under. At ss_hot the response
peaks by 1.8 dB where the old cell peaked by 0.2 dB, because the old cell's
sinks were in triode there. The crossing corners and the overdrive proxy were
not run again for the final cell.

The lane after the resize
-------------------------

Both lanes' front ends are this cell, so the lane and the model were run
again at every corner by ``.ci/run`` on a clean clone of cea9729, against
the clean clone of 821c372 before the resize (schematic lane, model around
the logic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - PRBS7 errors and bits (tt, ss_hot, ss_cold, ff_cold)
     - 0 of 135, 141, 139, 142
     - 0 of 135, 139, 139, 142
   * - Eye height at ss_hot, ss_cold (mV)
     - 211.5, 276.7
     - 269.1, 271.6
   * - Eye width at ss_hot, ss_cold (UI)
     - 0.866, 0.939
     - 0.901, 0.926
   * - Model against transistors, height and width (%)
     - 1.6 to 6.9, 0.4 to 3.3
     - 1.5 to 4.9, 0.1 to 5.1
   * - Jitter tolerance at ss_hot, ss_cold (UIpp)
     - 0.55, 0.55
     - 0.55, 0.47
   * - Distance from the eye centre (ps, tt, ss_hot, ss_cold, ff_cold)
     - 2.5, 14.5, 8.0, 2.0
     - 9.0, 3.5, 13.5, 14.5
   * - Level codes left (tt, ss_hot, ss_cold, ff_cold)
     - 39, 43, 36, 38
     - 34, 37, 33, 32
   * - Energy at tt (pJ/b)
     - 13.377
     - 13.428
   * - Trained trims (every slicer, tt)
     - 16
     - 15

The eye opens at ss_hot, where the old cell's sinks were in triode. The
jitter tolerance at ss_cold falls to 0.47 UIpp, still over the 0.3 UIpp row
but under the 0.5 UIpp stretch, and the data slicers sit up to 14.5 ps from
the eye centre (ff_cold), against the 16 ps row. The interpolator bench at
tt (``make pi-sweep PI_CORNERS=tt``) stopped on its own check after the
resize, because code 0 came back 2.24 ps late after the sweep, so it gave no
step or INL (pending list).
