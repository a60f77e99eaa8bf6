rx_front_end: linearity of the data path
========================================

Cause
-----

The link model builds every waveform from one pulse response, which holds
only if responses superpose. In a long run the line carries about 0.2 mA of
differential current per side on top of 0.36 mA of common-mode current. The
16-unit sinks (0.71 mA) left the starved common-gate device with 165 uA at tt
and 126 uA at ff_cold. A DC sweep of the line differential showed that the
larger part of the compression sat in the output stage, not at the sources:
the cross-coupled pair (0.24 mA tail) switched fully at the 0.52 V
differential swing, its current going from 120 uA to 13 uA a side, so the
transresistance fell from 760 ohm at zero to 552 ohm at full swing. The
incremental gain at full swing was 0.35 against a secant gain of 0.44 (tt,
schematic).

Taking the pair out fixed the compression but cost 5.3 dB of low-frequency
gain (-11.1 dB from the pins at tt). About 2 dB of that came from the larger
sinks, whose extra current flows through the loads and raises their
transconductance to 2.7 mS.

Fix
---

- Sinks of 22 units (0.96 mA at tt): line common mode, full differential
  current and 0.39 mA left for the common-gate device. The starved device
  keeps 337 uA at ss_cold and 346 uA at ff_cold.
- The cross-coupled pair is back with a tail of 0.2 mA on each side and
  2 kohm of rppd between its sources. It gives about -0.5 mS a side and
  steers only a fraction of its tail at full swing, so its transresistance no
  longer compresses. A stronger pair gains little: 0.3 mA a side and 6 um devices cost
  another 1.4 % of compression for 0.3 dB.
- Two PMOS mirror copies of 0.2 mA feed the pair from the supply, so the loads
  carry the same 0.6 mA as without the pair. Without them the pair's current
  raises the loads' transconductance by more than the pair cancels.
- The replica is narrowed to the common-gate device's current density, so the
  sources stay near 0.2 V and the line current is unchanged.

The low-frequency gain from the pins is -9.2 dB at tt (-9.3 dB at ss_hot,
-9.5 dB at ss_cold, -8.8 dB at ff_cold), 1.9 dB above the cell without the
pair. In the DC sweep the incremental gain at full swing is 0.969 of the
secant gain at tt, 0.966 at ss_cold and 1.014 at ff_cold (0.996, 0.999 and
1.008 without the pair). The transresistance itself stays within 1 % at tt
and ss_cold and expands by 5 % at ff_cold. The rest is the common-gate input,
whose conductance falls by 3 to 5 % at full swing in both cells. Without the
pair the loads' own expansion happened to cancel it.

Runs
----

``benches/blocks/rx_front_end_superpose.sp`` drives the data front end from
tx_sst through the pads and channel_12mm, loaded by the four clocked slicers
with trims and the level DAC, biased by the bias cell. It prints the largest
difference between a 32-bit step and the summed pulses of each bit's own
parity, as a percentage of the main cursor (schematic, 4 runs of 24 ns, about
6 CPU minutes a corner). The table gives the 16-unit sinks with the switching
pair, the sinks of 22 units without a pair, and the cell as it is now.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main cursor (mV)
     - Every instant (%)
     - Main cursor's phase (%)
     - Starved device (uA)
   * - tt
     - 494, 332, 371
     - 5.6, 8.4, 6.9
     - not run, 1.5, 3.0
     - 165, 379, 380
   * - ss_hot
     - 443, 280, 293
     - 5.4, 9.8, 7.3
     - not run, 0.9, 2.2
     - 205, 399, 400
   * - ss_cold
     - 464, 311, 338
     - 6.5, 11.8, 9.2
     - 3.2, 2.6, 3.1
     - 147, 336, 337
   * - ff_cold
     - 563, 373, 432
     - 10.6, 7.2, 8.2
     - 6.8, 2.7, 5.9
     - 126, 346, 347

Over every instant the cell now does better than the cell without the pair
at tt and the slow corners and worse at ff_cold (8.2 % against 7.2 %), and
the 5 % target is met nowhere. At the main cursor's phase it is worse at every
corner, 2.2 to 3.1 % at tt and the slow corners and 5.9 % at ff_cold. The
lower peaking flattens the top of the pulse and moves its maximum, where this
figure samples, later (925 ps against 900 ps from the launch at tt, 870 ps
against 610 ps at ff_cold). The cause of the larger difference there has not
been traced.

``benches/blocks/rx_front_end_ac.sp`` loads the front end with the real
slicers, trims, level DAC and bias cell. Output common mode 0.862 V at
ss_hot, 0.883 V at ss_cold, 0.903 V at tt and 0.935 V at ff_cold. Front-end
power 2.17 mW at tt (1.75 mW without the pair), 1.90 mW at ss_hot, 1.80 mW at
ss_cold and 2.40 mW at ff_cold, against the budget's 2.5 mW a lane.
rx_front_end-peaking has the peaking.
