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

4. Sampled-value difference read after the far-plate kick
=========================================================

The first ``front`` bench read the voltage across each Ca 10 % into the rise
of ``ph2``. By then the Cb switches on ``ps`` and ``ps_b`` had opened and
kicked the floating plates and latch-side nodes in opposite directions for
the two thresholds, so the hi comparator read +16.4 to +18.1 mV and the lo
comparator -16.5 to -18.1 mV on every sample, whatever the input. The figure
was an artefact, and a real error of that size would have been hidden. The
bench now compares the charge each network holds, referred to the input, as
described in the sampled-value note. On the same circuit the difference is
1.99 mV at tt, 4.63 mV at ss_cold and 1.35 mV at ff_hot.

5. Latch offset above the redundancy allotment
==============================================

The first ``strongarm`` had minimum-length devices, an 8 um tail, a 4 um
input pair and 2 um cross-coupled pairs. Its offset was 18 mV sigma at the
latch inputs, or 74 mV at 3 sigma at the converter input through the
network's ratio, against the 65 mV that the redundancy allots.

The trip-point deck was run as a tracking search (the input steps toward
the trip point every period, with a shrinking step) on both stage-1 paths,
with the clock generator, bootstraps, ``compnet`` units and ``decode`` as in
the converter. A 10 mV source in series with one gate, or 2 nm more length
on one device, moves the trip point at the converter input as listed below
(mV, tt).

==================================  =========  ================  =========
probe on one device                 first cut  6 um cross pairs  final
==================================  =========  ================  =========
input pair, 10 mV                   13.5       12.8              not run
input pair, 2 nm                    not run    8.7               3.2
pmos cross-coupled, 10 mV           23.2       17.3              13.6
pmos cross-coupled, 2 nm            not run    6.8               2.7
nmos cross-coupled, 10 mV           10.2       14.1              10.4
nmos cross-coupled, 2 nm            not run    1.7               not run
side reset, 10 mV                   0.1        not run           not run
regenerating-node reset, 10 mV      0.7        not run           not run
==================================  =========  ================  =========

The kit's mismatch model gives each device a threshold spread of 2.2 mV um
(PMOS) or 3.9 mV um (NMOS) over the square root of its area, and a length
spread of 2 nm whatever its size. At 0.13 um that length spread moves the
input pair by several millivolts, and widening does not reduce it. With the
cross-coupled pairs widened to 6 um alone, 24 mismatch samples at tt still
gave 22.6 mV sigma at the converter input.

The input pair ran in strong inversion with about 0.6 V of overdrive, so it
built up little signal before the cross-coupled pairs took over. The fix
narrows the tail to 2 um, which lowers that overdrive and raises the pair's
gain before regeneration, makes the input pair 0.26 um long, and keeps the
6 um cross-coupled pairs at minimum length for speed.

The fixed-seed mismatch runs of the final cell are listed below. Each
sample gives the trip points of both paths, and sigma is taken over both
about their means, at the converter input.

========================  =======  ============  ==========  ============
corner                    samples  trip points   sigma (mV)  3 sigma (mV)
========================  =======  ============  ==========  ============
tt                        28       56            11.7        35.0
ss, 1.14 V, 85 C          30       60            9.3         28.0
========================  =======  ============  ==========  ============

Two of the 30 samples at tt (seeds 22 and 27) stopped with a time step too
small at ``vrefp`` and are left out. Every trip point lies within 30 mV of
its mean.

At ss, 1.14 V and 85 C with the input 1 mV from either trip point, the last
DAC switch gate crosses half supply 1.29 ns after ``ph2`` rises (1.19 ns
with the first cut), inside the 1.5 ns allowed for decision, latch, decode
and DAC switch. The DAC plates are within 10 % of their swing after
2.04 ns (1.96 ns with the first cut), and the rest of that step falls in the
settling window.

6. Settled check of the first front bench refused every mismatch sample
=======================================================================

Until a shared check existed, ``front`` compared each bias line and output
common mode at the end of a hold with its value 16 samples later, where the
sampled input has the same magnitude and the opposite sign. Without
mismatch the lines agreed within 0.4 mV at every corner. With mismatch the
common modes also carry a part odd in the input, and the first three of
five samples at tt moved 3.2, 3.1 and 9.9 mV, so no record was written. The
bench now uses the shared check, which reads every line one whole record
(32 samples) apart, where the input repeats exactly.

7. Thresholds 28 % low at slow and cold on the extracted core
=============================================================

With the first stage extracted, ``front`` gave stage-1 thresholds of
+90.4 and -90.2 mV at ss_cold, against 123.8 and -125.4 mV at tt (CI run on
commit c5e656b). A rerun of that ss_cold deck with the Cb plates written
out showed the cause. The extracted netlist gives each plate 8.8 fF of
wiring beside its own Cb, and the plate was still 0.09 V short of ``vrefp``
when the latch clock fell, 0.35 ns after ``ph2`` rose. Lengthening the long-L pair of the latch
delay on copies of that deck gave the following.

===========================  ====================  ======================
latch pair length            ph2 to latch (ns)     thresholds (mV)
===========================  ====================  ======================
0.45 um                      0.35                  +90.4 / -90.2
0.6 um                       0.46                  +111.6 / -112.3
0.8 um                       0.66                  +124.8 / -126.0
===========================  ====================  ======================

The pair is now 0.8 um for both latch clocks. On the extracted core the
thresholds read +124.7 and -126.0 mV at ss_cold and +129.7 and -131.2 mV
at tt (``signoff sim`` of ``front`` on commit bf2598c). The sampled-value
difference rose from 9.69 to 10.76 mV at ss_cold, against the 25 mV row.
