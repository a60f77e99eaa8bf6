pi_output_buffer amplitude-dependent delay
==========================================

The interpolator output amplitude falls to 0.71 of its end value in the middle of every
quadrant. With 1u/2u self-biased inverters and a keeper a third the size of the second
inverters, the buffer delay grew by 24 ps between those two levels. This bent the phase
curve by about 8 degrees at mid-quadrant and took the INL to 10.5 degrees.

Most of the spread comes from the slope-dependent switching of the inverter stages and
about 3 ps from the keeper's threshold. The first and second inverters were doubled to
2u/4u, the CML load was raised to about 4.2 kohm for more swing, and the keeper was cut to
minimum devices, which still holds the state with no clock. The spread is now 13 ps at a
cost of about 35 uA.
