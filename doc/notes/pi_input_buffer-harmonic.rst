Third harmonic at the pi_core inputs
====================================

pi_input_buffer must deliver I and Q to pi_core with at most 5 % third
harmonic at ff_cold (review fault R6). The harmonic has two sources. The
front end passes part of the clock's third harmonic, and the CML stages add
their own by compression. The RC polyphase filter hardly separates the two
tones (a hand model of it passes 3 GHz at 0.7 to 0.9 of its 1 GHz gain), so
the band limit comes from the buffer's load pole, estimated near 1.7 GHz,
and from the driver's load.

The figures below come from ``benches/blocks/pi_input_buffer.sp``, which
drives rx_polyphase and pi_input_buffer from a 1 GHz stand-in with 5 %
third harmonic through 300 ohm per side and loads each output with 50 fF
and 3 fF of route. The deck prints the 200 mV case as ``i_h3_pct`` and
``q_h3_pct`` and the 300 mV case as ``i_h3_300_pct`` and ``q_h3_300_pct``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input amplitude (differential)
     - I third harmonic
     - Q third harmonic
     - I amplitude at pi_core
   * - tt
     - 200 mV
     - 3.20 %
     - 2.82 %
     - 229 mV
   * - tt
     - 300 mV
     - 4.49 %
     - 3.71 %
     - 309 mV
   * - ff_cold
     - 200 mV
     - 3.13 %
     - 3.03 %
     - 266 mV
   * - ff_cold
     - 300 mV
     - 4.43 %
     - 4.14 %
     - 356 mV

With ``h3`` set to 0 in the same deck, a pure 300 mV sine gives 2.9 % on I
at tt and at ff_cold, so the chain's own compression is the larger part. Most
of it is in the rx_polyphase driver, whose gain falls from 0.94 at 200 mV to
0.82 at 300 mV at tt. The limit therefore holds
over the whole input range, but the margin at 300 mV is under 0.6 points.
If the real rx_front_end delivers more than 300 mV or more harmonic than the
stand-in, degenerate the driver pair before touching the buffer.
