.. ==========================================================
.. failures_model.rst
.. Failures met while building the model bench
.. ==========================================================

================================
Model bench: failures
================================

Each entry gives the failing run, its cause and the fix. The runs are the
model bench's own block runs, made outside signoff with the same decks
unless a ``signoff sim`` run is named.

1. Transfer run refused after nine start-up periods
===================================================

The first transfer run at tt held the first input for nine periods and
read its settled check at 112 ns and 212 ns. The stage-2 output common mode
moved 5.23 mV over that span, so the run stopped with no figure. The
start-up is now eleven periods with the checks at 174.5 ns, 187 ns and
187.5 ns and again 100 ns later, the instants of ``settle``, and the same
run then moved 0.027 mV at most.

2. A missing vector passed as a result
======================================

The first error check of a block run let the case deck
``model_deck_missing_vector.sp`` through. ngspice answers ``print`` of a
vector that does not exist with a warning from ``checkvalid`` and exits
with code 0. Every block run now fails on that warning as on an error line.

3. Planted fault refused by the settled check
=============================================

The first planted fault drew the p-side half b of Cs in ``stage.spice``
4.72 um wide instead of 5.72 um. Its ``signoff sim`` of ``model`` at tt
gave 38.93 dB at tt with 85 C, but the tt run stopped in its settled check,
with the stage-2 output common mode 1.06 mV apart over the last four
start-up periods. Both b halves drawn that narrow gave 40.22 dB at 85 C and
1.66 mV at tt. A row with a run that gives no value is not a clean catch.

The transfer run at tt with both halves narrow was repeated with its
window written out. The stage-2 common mode at the end of each start-up
hold follows the unpatched run within 0.21 mV up to 237 ns and then drops
by 1.24 mV in the next period, though the input is held. With
``reltol=1e-4`` the same run stays within 0.07 mV over the last four
periods, and so it does with ``reltol=3e-4`` or with ``trtol=2`` at
``reltol=1e-3``. The jump is the
integration error allowed by ``reltol=1e-3``, the setting of every
converter bench, which lets a common mode near 0.6 V wander by about
0.6 mV (the unpatched run reads 597.75 mV at ``reltol=1e-3`` and 597.11 mV
at ``reltol=1e-4``). Between the two settings the unpatched stage gains moved by less than
2e-5, the DAC levels by less than 0.01 mV, the aperture delay by 0.9 ps,
the settling time constants by less than 1 % and the slew rates by up to
8 %. The tighter settings took 4.6 to
6.3 minutes for the transfer run alone against 2 to 3 minutes, which would
break the bench's time budget, so the bench keeps ``reltol=1e-3``.

The planted fault is now in the flash wiring, which the transfer run does
not hold, so the patched run repeats the unpatched transient exactly and
only the model's thresholds change.

4. Settling time constant of a ringing hold
===========================================

The first bench read tau as the time from the last 10 mV of error to the
last 1 mV, over ln 10. In the ``signoff sim`` of ``model`` at tt with 85 C
on commit fbff1c5, stage 2 rings in its stretched holds, and its error
fell below 1 mV between two peaks, so tau read 0.282 ns and the window
3.09 ns, against peaks that fall with about 1 ns. tau is now the fit of the
logarithm of the error envelope (the largest error from each instant on)
from 10 mV down to 0.1 mV. On the same waveform it reads 1.369 ns and the
window 14.17 ns, and on the other corners' runs 0.90 to 1.63 ns. A known
ringing hold (tau 1 ns, 1.6 ns period) is read as 1.016 ns
(``test_ringing_hold_is_read_by_its_envelope``).

5. No operating point for one mismatch sample
=============================================

In the CI run of ``.ci/run`` on commit 8519ad8, the amplifier run of mismatch
sample 1 at tt found no operating point: direct Newton, gmin stepping,
source stepping and the transient operating point all failed, and the bench
stopped with no figure. The redrawn ``ota2`` and ``bias`` netlist their
devices in another order, so the same seed gave that sample other draws
than in the runs before. The same deck with ``.option noopiter``, which
starts with gmin stepping, converges. The deck now sets it. A
``signoff sim`` of ``model`` at tt with five samples then gave every sample
a figure (48.42 to 48.62 dB), and the nominal run's noise and figures did
not change.

6. Integration error in the transfer run
========================================

In the CI run of ``.ci/run`` on commit cf28279, the transfer run of
mismatch sample 5 at tt was refused by its settled check, because the
stage-2 output common mode moved 1.22 mV between the readings at 187 and
287 ns. The waveform of that deck, rerun alone, showed the stage-2 common
mode at the ends of its holds flat within 0.03 mV from 187 to 212 ns, then
rising by 1.2 mV over the next two periods with the input and the bias lines
constant. The same deck at ``reltol=1e-4`` (the configuration's value)
held it within 0.08 mV and passed the check with 0.076 mV, so the drift was
integration error at the deck's own ``reltol=1e-3``, like the ``loop2`` dip
of the integration notes (section 2.15). The transfer deck no longer sets
its own ``reltol``. One run of it took about 295 s against 139 s before.

The deck was then set to ``reltol=3e-4``. Sample 5 at tt, rerun alone from
the sample's header (commit 8fac1d2), was refused at ``1e-3`` with the same
1.22 mV, and at ``3e-4`` passed with 0.098 mV against 0.076 mV at ``1e-4``.
At every read instant from 99.5 ns on, both stage common modes stayed within
0.03 mV of the ``1e-4`` run, with 47064 transient iterations against 64172.
At slow-hot, where the check sits closest to its limit, the check moved from
0.820 mV to 0.811 mV, and the stage-2 common mode moved by about 0.1 mV
alike at every read instant. The saving is listed with the run times of the
benches (README, section 3.1).
