Clock tree data offset line
===========================

The data slicers' clocks pass a delay line at their offset code and the
error slicers' clocks the same line wired to the zero-offset code. Each
section below is a failure of the line or of its runs, its cause and its fix.

Pulses vanishing at ss_hot
--------------------------

A cap-loaded chain of four to eight inverters reached -240 to +240 ps at
ff_cold, but at ss_hot, where a unit of capacitance is worth 2.5 times as
much, its most loaded stages no longer swung rail to rail within the 500 ps
half period at the top code. Each stage then started its next edge short of
the rail, the pulses narrowed from stage to stage and vanished before the
output (schematic, line alone with a 70 fF load, scratch runs of the cell).
An RC stage (rppd into the switched MIMs) spreads less over the corners (1.55
against 2.5) but spends more of the half period on its exponential tail, and
needed more stages still.

Fix: no stage carries more than 8 unit MIMs at the top code, so that every
stage settles within the half period at ss_hot.

Range too short for the eye scan
--------------------------------

The first line had 6 bits and reached -240 to +240 ps at ff_cold, which
holds the eye centre (the lock lies 110 ps late of it at ss_hot and 67 ps
early at ff_cold) but not both edges of the eye, and the scan must find both:
at ff_cold the late edge lies about +302 ps from the lock, at ss_hot the
early edge about -315 ps. In the CI run of 633c8d4 its measurement also
stopped at tt and ss_hot, where the edge of one code left the line after the
next code had begun.

Fix: 7 bits and 127 units, -360 to +353 ps at ff_cold, and a measurement
that opens the gate for one pulse a code and changes the bits only once that
pulse has left the line (``benches/measure.py``, the data offset run). At
ss_hot code 0's rising edge leaves 1.96 ns after ``clk_pi`` and its falling
edge 0.53 ns later, so the run allows 2.5 ns at code 0.

The first pulse shortened
-------------------------

With every MIM switched to ``vss`` through NMOS, the off switch of a node at
rest high conducted on the node's first fall after the gate opened, and the
first pulse shrank by up to 350 ps at ss_hot (schematic, the block deck's
gate opening).

Fix: nodes at rest low switch their MIMs to ``vss`` through NMOS, nodes at
rest high to ``vdd`` through PMOS on the inverted bit, so that an off plate
rests at its node's rail and the first edge swings it away from the off
switch's conduction. The first pulse is now 482 to 504 ps at the four
corners.

Data decisions in the wrong word slot
-------------------------------------

With the first line, the deserialiser chose a data decision's word slot in
the data clock's own domain against ``rclk_500`` on the error clock's phase,
so a data decision landed one slot early or late wherever the offset moved
the data clock across that sampling instant (scratch sweeps, schematic).
Fix: the data deserialisers hand their decisions over on the error clock of
their parity (deserialiser offset hand-over note), which holds them in their
slot over at least -450 to +450 ps of offset at every corner.

Stages and latency (tried, not kept)
------------------------------------

With each bit on stages of its own, the line has 24 loaded stages and 37 in
all, 1.35 ns of delay at ff_cold and 2.87 ns at ss_hot at the zero code. Its
edges keep a transient busy: the tt lane deck took 25.8 CPU minutes against
16.0 before the lines (with other runs on the machine), and the gate deck
about 300 CPU seconds a corner against 85.

Tried: bits 0 to 3 on one shared pair of loaded stages (8 and 7 units), so
that 127 units take the 16 loaded stages that the 8-unit limit needs, and 27
stages in all. The first cut put bit 4's pair last, with one buffer into the
output buffer. That pair then weighed 17.0 units against 15.9 for a pair of
bit 5 or 6, because its buffer drove the heavy output buffer instead of the
next loaded stage, and the steps from code 31 to 32 and 63 to 64 went
negative at tt (-2.8 ps). With two buffers after it, the first loaded like
the buffer after every other pair, the line was monotonic at the four
corners (steps 0.72 to 1.38 of the mean), 1.15 ns at ff_cold and 2.47 ns at
ss_hot, and the gate deck took 212 CPU seconds at ss_hot against 322, but
the tt lane deck still took 24.1 CPU minutes (PRBS7 clean, 135 bits), and
the measurements' check of the superposed curve failed at ss_cold: the run
at code 127 lay 2.4 ps from the sum of the bits' runs, over the 2 ps that
the model's curve is held to (block deck and model bench, schematic). The
sum of bits 0 to 3 matched their own run at code 15 within 0.4 ps, so
scaling them to it left 2.0 ps, still over. The line stays as above.

Operating points at the cold corners
------------------------------------

The clocked pulse run of the measurements, which holds the whole receiver
with the lines, found no operating point at ss_cold and ff_cold: the direct
Newton step ended in NaN and ngspice gave up without stepping, and at
ff_cold gmin and source stepping failed too. The run now steps from the
start (``noopiter``) with 1 Gohm from every node to ground, which found the
point at all four corners (schematic, copies of the run cut to 0.1 ns); with
1 Tohm it failed at ss_cold.

The lane deck at ss_cold failed the same way (gmin, source and transient
stepping) after 12 CPU minutes of trying. It now takes the same two options,
and copies of it cut to 0.2 ns found the point at all four corners, at
ff_cold by source stepping. The slicer deck's second search step at ss_cold
found no point with the deserialiser on ``sde`` (it did without it); 1 Gohm
fixed it, and at tt moved the thresholds at codes 0 and 31 by 1.6 and
0.01 mV, within one step of its search. The clean-clone CI runs ran all
three at every corner.
