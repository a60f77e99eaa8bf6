rx_front_end: output common mode over the corners
==================================================

Cause
-----

The first cut set the output common mode open loop, as the supply less the
load's source-gate voltage plus a fixed level shift of 75 uA through each
7.4 kohm gate resistor. It gave 0.93 V at tt but 0.83 V at ss_cold and 1.03 V
at ff_cold, because the PMOS threshold and the supply move the output one for
one and the shift does not follow them.

A first common-mode loop then ran out of range. Its amplifier output could not
fall below about 0.53 V without pushing the input pair into triode, so the
4 um trim devices could not return enough of the shift current and tt settled
16 mV above the reference. A reference of 0.75 times the supply also sat at
0.855 V at ss_cold, too near the slicers' lower limit.

Fix
---

A common-mode loop now trims the level shift. Two 20 kohm resistors sense the
output common mode, a 25 uA amplifier compares it with the reference, and PMOS
devices at the load gates return 25 to 75 uA of the 125 uA shift current. The
trim devices were widened to 16 um, so that the amplifier output stays between
0.58 and 0.71 V. The reference is a divider above a diode-connected NMOS,
whose threshold rises at the slow corner as the supply falls. You should see an
output common mode of 0.908 V at tt, 0.887 V at ss_cold and 0.939 V at
ff_cold in benches/blocks/rx_front_end_ac.sp.
