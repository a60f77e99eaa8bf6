Lane: run time
==============

The first whole-lane run cost about 5 CPU seconds a bit, five times what was
planned. A profile of a 6 ns run showed 15,233 circuit equations, about
3,400 MOSFETs and 100 to 190 ms a time point with the sparse solver, and
about 100 s for the operating point alone. KLU was tried and failed the
operating point. A lighter channel model saved only 15 %.

The bench was cut down where it measures nothing. The logic's input flops
on the 16 deserialiser outputs (544 MOSFETs) became kit buffers, which load
each output like the flop's D pin. The search run, which reads only the
slicer inputs and the slicer clock, leaves out the deserialisers and the
recovered-clock divider and loads the slicer outputs with kit buffers. Every
lane run uses a 10 ps step and powers up from zero (see the note on the
operating point), and the preamble and compared words were trimmed to what
settling and 128 compared bits need.
