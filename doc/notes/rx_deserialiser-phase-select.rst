Deserialiser phase select
=========================

The first 1:2 stage runs on ``rclk_500``, whose edges follow the rising edges
of ``ck_div`` by one flop delay. Even and odd deserialisers are the same cell,
but their retimed data move half a period apart, so a fixed choice of sampling
point put the data edges of one of the two within about 50 ps of the
``rclk_500`` edges. No single delay inside the cell gives both more than
250 ps.

Cause
-----

The retiming flop launches on the cell's own ``ck``. For the even cells
(``ck_de``, ``ck_ee``) that edge coincides with the ``ck_div`` edge that moves
``rclk_500``, so the retimed bit changes at the moment it is sampled.

Fix
---

The cell keeps two copies of the retimed bit: ``r`` from rising ``ck`` and
``rl`` from a second flop on falling ``ck``. A static flop samples the cell's
own ``ck`` about 250 ps after each rising ``rclk_500`` (``sel``). It reads high
in the even cells, which then take ``rl``, and low in the odd cells, which take
``r``. In both cases the data edges fall midway between the ``rclk_500`` edges.
The odd stream is taken one half period later than the even one, which gives
the required order ``de.q0``, ``do.q0``, ``de.q1`` and so on.
