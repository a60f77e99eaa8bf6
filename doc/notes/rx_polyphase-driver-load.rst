Driver gain into the polyphase filter
=====================================

The first filter used 200 fF and 100 fF capacitors (637 ohm and 2 kohm).
Its input impedance is only about 300 ohm per side, so the CML driver with
600 ohm loads and a 0.6 mA tail had a gain of 0.49, and the buffers
delivered 160 mV instead of about 250 mV at 200 mV input.

Both filter stages now run at twice the impedance (100 fF with 1.27 kohm,
50 fF with 4.0 kohm) and the driver loads are 1.2 kohm. The driver gain is
0.94 at the same current, and the filter passes 0.70 of the driver output to
the buffer inputs. The buffer input (200 fF coupling into the pair gate)
loads every filter output equally, which costs amplitude but leaves the I/Q
balance alone.
