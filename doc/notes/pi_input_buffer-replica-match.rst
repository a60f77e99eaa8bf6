Replica tail mismatch in pi_input_buffer
========================================

The output common mode is held at 0.76 vdd by a replica half circuit at
1/8 scale and a small amplifier that drives the tail gates. In the first
cut the replica tail was one 1.25 um finger and the main tails had 5 um
fingers. The narrow device ran about 15 % below the main tails at the same
gate voltage, so the loop set the main tails too high and the outputs sat at
0.82 V at tt instead of 0.90 V, with 1.22 mA drawn instead of 1.0 mA.

The main tails and pairs are now built from 1.25 um fingers (16 and 8 of
them), so the replica is exactly one finger of each. The replica resistor
is 8 times the load including the rppd end resistance (about 64 ohm um per
end pair). The output common mode is now 0.899 V at tt, 0.920 V at ff_cold
and 0.867 V at ss_cold (``benches/blocks/pi_input_buffer.sp``).
