Clock tree odd outputs under park
=================================

While ``pi_output_buffer`` is parked, ``clk_pi`` is low and ``clk_pi_b`` is
high. The odd gate latch is transparent only while ``clk_pi`` is high, so with
the clock parked it never updates. If ``rxck_en`` fell in the same half period
as the park, or if the latch powered up high, ``ck_do`` and ``ck_eo`` followed
``clk_pi_b`` and stayed high for the whole idle. This was found at power-up in
the first gate bench, where the odd outputs started high.

Fix
---

A slow node charges while ``clk_pi`` is low and discharges on every high
phase. It crosses the inverter threshold only after ``clk_pi`` has stayed low
for a few nanoseconds, far longer than the 500 ps low phase of a running clock.
When it does and the even gate is closed, it clears the odd gate latch. A
running clock never triggers the clear, so the odd outputs still pass only
whole pulses. In the testbench at tt the odd outputs fall 7.9 ns after the
clock parks with ``rxck_en`` falling in its last low phase, and 0.2 ns after
power-up with the latch forced high.
