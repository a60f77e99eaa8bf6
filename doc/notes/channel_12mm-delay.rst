channel_12mm: delay and impedance of a 5 dB line
=================================================

The first cut aimed at 5.0 dB at 1 GHz, 100 ohm differential and 80 ps of
delay all at once, and the three cannot hold together. The line is only
0.5 rad long at 1 GHz, so 5 dB (0.58 Np) of loss needs a series resistance of
about 2.7 times the line's reactance at 1 GHz. A dielectric cannot carry that
loss, because it would need a loss tangent near 1. The line is therefore
RC-like at 1 GHz, and the skin branches add internal inductance as they must
for a causal sqrt(f) loss.

The ladder keeps the physical parts and is fitted only by its conductor
resistance. Its L and C give 100 ohm differential and 80 ps of flight with no
loss, and the first arrival of a step is indeed 80 ps after the source. The
group delay at 1 GHz is 116 ps, the 50 % point of a step is 168 ps after the
source, and the characteristic impedance is about 219 ohm differential at
1 GHz and 174 ohm at 4 GHz. The forwarded clock pair is identical, so the
sampling phase does not depend on this delay.

If you need a delay at 1 GHz near 80 ps, the loss at 1 GHz must be lowered, or
half of it must be put into the dielectric branches as a non-physical loss
tangent, which makes the line nearly distortionless.
