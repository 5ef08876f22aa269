.. ==========================================================
.. failures_comparators.rst
.. Design failures met in the comparator blocks
.. ==========================================================

===================================
Comparator blocks: design failures
===================================

Each entry gives the failing figure, its cause and the fix. Figures come
from the trip-point deck, a schematic simulation of one comparator path
(bootstrapped input switch, ``compnet``, ``strongarm``) driven from 0.6 V
common mode through 50 ohm, with the trip point found by bisection. These block runs are not kept in the repository.

1. Thresholds 1.4 % high at typical
===================================

With 1 um hold switches in ``compnet`` the stage thresholds came out at
+-126.8 mV and the flash thresholds at +-253.7 mV, against 125 mV and
250 mV. The input plates of Ca had not reached ``vrefn`` when the latch
clock fell 0.3 ns after the hold phase rose, while the smaller Cb units had
already flipped, so part of the sampled input was still missing at the
decision. The hold switches were widened to 2 um, which brings the typical
thresholds to +-124.1 mV.

2. Thresholds 10 % low at slow and cold
=======================================

At ss, 1.14 V and -40 C the stage thresholds fell to +-112.3 mV. The
0.3 um PMOS that takes a Cb plate to ``vrefp`` has only 0.85 V of gate
drive and was still 0.3 V short of ``vrefp`` when the latch clock fell.
The Cb switches were widened to 1 um (PMOS) and 0.5 um (NMOS), which
gives +-119.2 mV at that corner.

3. Bisection inside one control block
=====================================

A trip-point search written as a ``while`` loop in one ``.control`` block
lost its bounds after the first step, because vectors made with ``let``
belong to the current plot and vanish with ``destroy all``. Every
bisection step is now a separate batch run started from a script, which
also keeps each step's operating point independent of the last.
