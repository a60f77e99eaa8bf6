Deserialiser latch races
========================

The first cut held the retimed bit for a half period in a latch transparent
while ``ck`` was low, and aligned the falling-edge half of the first 1:2 stage
with a latch transparent while ``rclk_500`` was high. Each of these latches
closes on the same edge that launches its new input, so its hold margin was
only the clock-to-output delay of the flop in front of it (about 60 to 80 ps),
well short of the 200 ps required for an internal transfer.

Fix
---

Both latches were replaced by flops on the opposite edge. The new input now
arrives half a period (``ck``) or a whole period (``rclk_500``) away from the
capturing edge.
