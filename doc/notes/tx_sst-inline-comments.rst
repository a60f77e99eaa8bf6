tx_sst: size comments beside devices
====================================

The first draft put each size reason after a ``*`` at the end of the device
line. ngspice does not take ``*`` as a comment there. It reads the rest of
the line as more instance parameters, so a reason such as ``* 1u w=50u``
silently sets ``w=50u``. A test device with that comment conducted 64 times
the current of the same device without it.

Every reason in the tx cells is therefore written after ``$``, which ngspice
treats as the start of an inline comment, and the same test gives equal
currents. Use ``$`` for any comment on the same line as a device.
