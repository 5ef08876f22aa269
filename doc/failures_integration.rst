===================================
Converter integration: failures
===================================

The entries below record the faults met while putting the converter
together from its blocks and writing its benches, each with its cause and
fix. Every figure is from a schematic run, at the typical corner unless
another corner is named.

1. Circuit
==========

1.1 Switch terminals in the wrong order
---------------------------------------

The first ``mdac1_core`` and ``stage`` netlists wrote every switch as drain,
source, gate, bulk, while the kit's devices take drain, gate, source, bulk.
The summing nodes were never reset and sat at 0.67 V while sampling, the
PMOS input pair was cut off, and the residues went to the rails (local
``front`` deck). The lines now read drain, gate, source, bulk, and the
summing nodes sit within 10 mV of ``vcmx`` while sampling.

1.2 Hold step raised by the stage-2 array
-----------------------------------------

With the extracted first stage, the ``settle`` hold step was 0.501 to
0.511 V over the four corners (CI run on commit c5e656b), above the 0.5 V
of the plan, for a settled residue of -0.444 V. A tt run with the stage-2
plates written out (commit a5cfcfe, extracted core) showed why. When the
stage-2 sampling gates rise, 0.1 ns after ``ph2``, the stage-2 array still
holds the previous sample (0.39 V across the flip-around pair and 0.5 V
across each DAC pair). Sharing that charge pushed the first-stage outputs
to +0.060 V against the 2 um output short, which was still closed, so the
hold started 0.06 V on the wrong side of zero.

Three changes were tried on copies of that tt deck. The wider short was
tried by editing the device width in the extracted netlist, and the early
reset by starting each reset phase as the early phase before it falls.

=========================================================  ============
change                                                     hold step (V)
=========================================================  ============
reset released 0.9 ns later (long-L pair at 1.2 um)        0.5035
reset released 1.5 ns later (long-L pair at 1.8 um)        0.5037
reset phases started as the early phases fall              0.5031
output short 8 um instead of 2 um                          0.4698
=========================================================  ============

A later release lets the kick decay under the short, but the largest
distance is reached at the kick itself, so it did not help. The short is
now 8 um in ``mdac1_core`` (drawn and extracted) and 4 um in ``stage``, in
the same ratio as before. On the extracted core the hold step is
0.470 V at tt, 0.489 V at ss_cold, 0.466 V at ff_hot and 0.476 V at
slow-hot, with the residue settling error unchanged within 0.003 mV
(``signoff sim`` of ``settle`` on commit c471d1e, after the layout was
redrawn and extracted).

2. Benches
==========

2.1 No operating point for a clocked converter
----------------------------------------------

In every clock state some bootstrap capacitors, summing nodes and latch
inputs are joined to the rest of the circuit only by capacitors, so the DC
solution is undefined. The operating point of the whole converter failed
after every fallback (6 minutes of CPU). The transient benches now start
with ``uic``, which powers the circuit up from zero (see 2.8).

2.2 First samples after the start
---------------------------------

The codes of clock periods 3 and 5 were 41 and 12 LSB off, while every
later code was within 2 LSB (``code`` run). They were start-up samples, not
the effect of the initial conditions that the deck then set (see 2.8). The
record now starts at the first sampling edge after 230 ns, once the
settled-state check has passed.

2.3 Run time of the code test
-----------------------------

The first code run needed 6.9 minutes for 150 ns. XSPICE lowers ``trtol`` to
1 whenever an A device is present, and a 20 ps print step capped the time
step. ``set xtrtol=7``, a 0.1 ns print step and ``reltol=1e-3`` cut this by a
factor of four, so the whole code run takes about 10 minutes.

2.4 Loop probe sign
-------------------

The first loop probe took the current ratio of the double injection with the
wrong sign, which gives 502 instead of 497 on a known loop. The probe test
(``tests/test_adcmeas.py``, known transconductance loop) caught it; the
probe now matches the analytic return ratio within 0.1%.

2.5 AC operating point of the frozen hold
-----------------------------------------

A frozen hold has the same floating nodes as 2.1. Chokes that tied the
summing and CMFB nodes to their transient values opened both amplifier loops
at DC, and the outputs went to the rail (loop gain 0.7). The summing nodes
are now tied to one common level and the CMFB nodes to their
switched-capacitor steady state, both through 1 TH chokes, and the remaining
floating nodes to their transient values. The ``loop`` bench then gives
64.4 dB and 83.7 degrees at the typical corner.

2.6 Double clock edges in the correction logic
----------------------------------------------

At 85 C the code test missed by 40 LSB, although the raw digits gave every
code within 1 LSB. The input bridge of ``d_cosim`` had two thresholds, 0.4
and 0.6 of ``vddd``, and emitted an unknown state whenever an analog time
point fell between them. The logic saw 0 to x to 1 on ``clkd`` as two rising
edges, so the alignment registers shifted twice. Whether it happened
depended on where the time points fell, which is why 27 C passed. The bridge
now has one threshold at half of ``vddd``.

2.7 AC operating point at slow and cold
---------------------------------------

At ss, 1.14 V, -40 C the loop benches' AC operating point started from NaN
on every node and failed after every fallback, although the transient
before it ran. ``option noopiter`` in the deck header broke the transient's
initial point instead. Set in the control script just before the AC runs, it
skips the direct Newton start, and gmin stepping finds the hold state
(67.2 dB and 85.3 degrees, ``loop`` at slow-cold).

2.8 Initial conditions had no effect
------------------------------------

With ``tran ... uic`` the ``.ic`` values did not hold: ``vbn`` read 0.04 V
and ``vcmx`` 0.008 V at 1 ps in the slow-hot ``code`` run, so every bench
was a power-up from zero inside its counted window. The ``.ic`` lines are
gone and every bench powers up from zero. Before its counted window each
bench reads the bias lines and every stage's output common mode twice, a
whole number of steady-state periods apart, through ``benches/settled.inc``,
and ends without a figure if any moved by more than 1 mV. The ``settle``
and ``loop`` benches now run twelve periods, ``loop2`` fourteen, and the
code record starts at the first sampling edge after 230 ns.

2.9 Loop probe pinned at zero residue
-------------------------------------

The summing-node mimic tied both summing nodes to one level, which forces
the differential input, and so the residue, to zero in the AC operating
point. A point at +0.45 V of residue gave the same 63.49 dB as zero
residue. The summing nodes now follow a servo that holds the residue at its
transient value, and the +0.45 V point gives 60.04 dB at tt.

2.10 Vectors overwritten in the last transient plot
---------------------------------------------------

In ``loop`` the vectors made after the last transient land in that
transient's plot, so ``let residue = tran1.residue`` overwrote
``tran3.residue``, and the third operating point repeated the first. The
vectors that carry values between plots now have names of their own.

2.11 Control-language traps
---------------------------

``foreach`` over a variable list did not iterate inside an included control
block, and a ``$variable`` in an ``if`` inside a loop gave "missing if
condition". ``settled.inc`` therefore takes numbered vectors (``settle1``,
``settle2``, ...) and a ``while`` loop. ``option noopiter``, which the AC
analyses need at slow and cold, also broke the initial point of a later
transient, so ``loop`` runs all its transients before any AC analysis. A
``meas`` that cannot run leaves its old value, and a window outside the run
is clipped without an error, so every in-deck measurement checks its
instants and a sentinel before it prints.

2.12 Clock kicks read as start-up on the drawn core
---------------------------------------------------

With the extracted first stage in every bench, ``startup`` gave 1489 ns at
every corner in one CI run (commit c5e656b), against 176 ns on the
schematic at slow-hot. The bench read ``vcmx`` and ``vbn`` at every instant.
``vcmx`` was still 10 mV from its final value at 1488.9 ns, 1.4 ns after a
clock edge, and a schematic run at a corner crossing with ``vcmx`` written
out showed a 13.6 mV dip after every falling clock edge, so the last dip of
the run was taken as the settling time.
The bias lines are now read at the end of each stage-1 hold, as the output
common modes are, and a test puts a 50 mV kick between two hold ends.

2.13 Circuit slips that left no figure
--------------------------------------

The first planted circuit faults were tried on copies before one was kept.
A ``vbp`` mirror at 2:1, the ``vbncas`` resistor drawn 2.3 um long instead
of 23 um, and a slow non-overlap delay of ``ph2`` each made the settled
check refuse the run, so no figure was printed, and a crash is no catch. A
stage-2 array with 100 fF units moved the fast-hot phase margin by only
1.6 deg. The kept fault draws both ``ota2`` nulling resistors 1.4 um long
instead of 14 um, which leaves every DC level in place, and the CI run on
commit 9c3d415 caught it at 54.01 deg of stage-2 phase margin at fast-hot.

2.14 Start-up at the edge of the counted window
-----------------------------------------------

At slow-hot the first counted hold of ``code`` ends at 249.5 ns, 25 ns
after ``startup`` found every level within 10 mV (224 ns, CI run on commit
cfa53b1). On the code sine the settled check passed with 0.77 mV, while on
two other inputs it refused the run with the stage-1 output common mode
2.0 mV low at that hold. A ``code`` run at slow-hot with the bias lines
written out (extracted first stage, commit 00cf64e) showed ``vcmx`` still
1.8 mV from its value 32 periods later at 212.5 ns, and the stage-1 output
common mode falling by a factor of about 0.27 per period to 0.66 mV at
249.5 ns. At tt the same check passed with 0.996 mV, on the stage-3 and
stage-5 common modes.

Every step of the ``vcmx`` divider now has a second unit in parallel. On
commit a13dbad ``vcmx`` is within 0.6 mV by 187.5 ns at slow-hot, the
settled check passes with 0.27 mV at tt and 0.70 mV at slow-hot. The
final ``vcmx`` and ``vbn`` of ``startup`` moved by less than 0.2 mV at every
corner, and in ``code`` every bias output moved by less than 1 mV at tt and
slow-hot (``vcmx`` by -0.75 mV at tt). The stage-1 common-mode tail
is unchanged, because it is set by the refresh of ``cmfb1``, so the margin
at slow-hot stays near 0.3 mV.

A ``code`` run at slow-hot on a 6.25 MHz sine (5 cycles in 32 samples) at
0.125 V peak each side, -6 dBFS, from a scratch copy of the deck on commit
a13dbad, passed its settled check with 0.76 mV (stage-1 common mode) and
gave 1 LSB of largest error and 44.60 dB of 32-sample SNDR (signal bin 5),
on the extracted first stage.

With the wider ``cmfb1`` switches and the faster ``vbref2`` replica
(amplifier failure notes, sections 2.9 and 5) the same input was run again
at slow-hot on commit 74e7802, from a scratch copy of the deck and of the
configuration (``--bin 5``), on the extracted first stage. The settled check
passed with 0.27 mV (stage-1 common mode), and the run gave 1 LSB of
largest error and 44.60 dB of 32-sample SNDR. On the code sine at slow-hot
the same commit passed with 0.27 mV, against 0.70 mV before.

2.15 Integration error on a read instant
----------------------------------------

With the second divider units, ``loop2`` at tt refused its run: the stage-2
common mode moved 1.003 mV between 237 ns and 337 ns, and stage 6 moved
0.996 mV. With the bias lines written out, every bias line and the stage-2
CMFB node were flat to 0.03 mV over that time, while both stage common
modes dipped by about 1 mV at one hold and recovered in two periods. The
same dip fell at 262 ns with one divider unit, between the read instants.
``loop2`` now runs at ``reltol=1e-4``, where the check passes with
0.009 mV, at 349 s of CPU time against 194 s.

``loop2`` was later set to ``reltol=3e-4`` with KLU (commit 8fac1d2, tt).
Against a run at ``1e-4`` with KLU, the stage-2, stage-3 and stage-6 common
modes stayed within 0.13 mV at every read instant from 112 ns on, where
``1e-3`` wandered by up to 0.42 mV and ``1e-3`` with ``trtol=2`` by up to
0.21 mV. The transient needed 32251 iterations against 46455 at ``1e-4``,
and ``trtol=1`` at ``1e-3`` needed 38797 and more CPU time than ``1e-4``.
Loop gain and both phase margins did not move, and the check passed with
0.118 mV against 0.035 mV for the committed ``1e-4`` deck.
