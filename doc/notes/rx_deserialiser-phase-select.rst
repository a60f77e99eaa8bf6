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
``rl`` from a second flop on falling ``ck``. A static flop samples ``ck`` shortly
after each rising ``rclk_500`` (``sel``). It reads high in the even cells, which
then take ``rl``, and low in the odd cells, which take ``r``. In both cases
the data edges fall midway between the ``rclk_500`` edges. The odd stream is
taken one half period later than the even one, which gives the required order
``de.q0``, ``do.q0``, ``de.q1`` and so on. Since the offset hand-over, ``ck``
here is the cell's reference clock ``ck_ref``.

Sample point at ss_hot
----------------------

The flop took ``ck`` three to four l=0.3u inverters after rising ``rclk_500``.
Those inverters take 55 ps (ff_cold) to 110 ps (ss_hot) each, not the 40 ps
first assumed, and ``rclk_500`` itself follows ``ck_div`` by 180 to 330 ps. At
ss_hot the sample fell about 655 ps after rising ``ck_div``, after the high
half of the cell's buffered ``ck_ee`` had ended (643 ps), so the odd cells
read 1 and took ``rl``. Their ``x`` then changed 42 ps after the ``rclk_500``
edge, and the block deck found 97 decisions out of order at ss_hot (the cell
before this change, schematic).

The flop now samples ``ck_ref`` one inverter after rising ``rclk_500``, 242 ps
(ff_cold) to 460 ps (ss_hot) after rising ``ck_div``. That is at least 160 ps
inside the high half of the buffered ``ck_ee`` (78 to 578 ps at ff_cold, 137
to 638 ps at ss_hot), measured on ideal clocks with the divider and four
deserialisers (schematic). The sample reads the reference clock, so a data
deserialiser makes the same choice as the error deserialiser of its parity.
