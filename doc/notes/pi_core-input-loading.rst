pi_core input loading
=====================

The first cut chose each pair's polarity with transmission gates in series with the I and
Q pins and used 4u input devices. At a 0.9 V common mode only the PMOS of each gate
conducts, so about 1 kohm sat in series with the 300 ohm driver and roughly 150 fF of
gates. The I and Q signals reached the pairs 25 to 48 degrees late, and the lag changed
with the number of pairs switched on. Within every quadrant the steps ran from 8.9 degrees
down to 1.2 degrees instead of the arctangent pattern.

The polarity is now chosen at the drains by four NMOS cascodes per pair whose gates are
the sign levels, so the pins carry no switch and the pair drains sit at a fixed
low-impedance node. The input devices were cut to 2u. The pin capacitance fell to about
55 fF, the I and Q phases at the pins move by less than one degree over a quadrant, and
the core output follows the ideal arctangent steps to within 0.2 degrees.
