=============================================
Amplifier reset, start-up and common mode
=============================================

1. Amplifier reset
==================

While a stage samples, its OTA outputs are shorted together and so are the
outputs of its first stage (``xp``, ``xn``), through ``xshort`` in the MDAC
and ``MR`` inside ``ota1`` and ``ota2``. Both shorts sit on the boosted gate
``br`` of a fifth bootstrap cell, fed from ``vcm`` and driven by the reset
phases of ``clockgen``. A reset phase is the opposite phase delayed and
inverted, so it rises just after that phase falls and falls only after the
feedback switches of the hold have closed.

The clock outputs used by the reset are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Stages
     - Function
   * - ``ph1r``, ``ph1r_b``
     - 1, 3, 5
     - on while ``ph1`` samples, released two long inverters after ``ph2`` rises
   * - ``ph2r``, ``ph2r_b``
     - 2, 4, 6
     - on while ``ph2`` samples, released two long inverters after ``ph1`` rises

At slow-hot ``bh`` is at its full level 0.1 ns before ``br`` starts to fall,
so the loop is closed before the outputs leave the short. The outputs then
start each hold at zero and step to the residue.

2. Results
==========

2.1 Memory term
---------------

The memory term is the part of one residue that carries into the next. It
was taken from a stage-1 and stage-2 deck (``memory_x.sp``, not kept) with
the input +A, 0, -A, 0 repeating at 0.944 of full scale, as the difference
of the two zero-input residues over the difference of the two full
residues, 16 samples after power-up. The first cut is commit fb3540d.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - First cut
     - With the reset
   * - tt, 1.2 V, 27 C
     - 0.55 %
     - 0.00002 %
   * - ss, 1.14 V, 85 C
     - 0.66 %
     - -0.0035 %

2.2 Hold step and settling
--------------------------

The ``settle`` bench gives the following figures for the counted hold of a
-0.443 V residue. The ss, -40 C run is on commit e613389; the others came
before its change of the replica compensation. The hold step is the largest distance of the residue from
its end-of-hold value over the hold, against the 0.5 V of the plan.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - ``hold_step_v`` (V)
     - ``error_mv`` (mV)
   * - tt, 1.2 V, 27 C
     - 0.479
     - 0.011
   * - ss, 1.14 V, -40 C
     - 0.478
     - 0.053
   * - ff, 1.26 V, 85 C
     - 0.481
     - 0.0003
   * - ss, 1.14 V, 85 C
     - 0.477
     - 0.113

The residue first moves about 30 mV away from its final value when ``br``
falls, which is why the step exceeds the 0.443 V residue.

These runs predate the 8 um output short of stage 1 (integration note 1.2).
With it, a schematic run of ``settle`` on commit 9c3d415 gives hold steps of
0.459, 0.459, 0.455 and 0.454 V and settling errors of 0.009, 0.046, 0.002
and 0.081 mV, in the order of the table.

3. Start-up
===========

Every bench powers up from zero. The bias branches run at 40 to 80 uA and
the CMFB refresh capacitors are four times the sense capacitors. Every step
of the ``vcmx`` divider holds two 4.4 kohm units in parallel, so the 2 pF
decoupling sees 1.65 kohm, half the source resistance of one unit. Each
counted window starts only after ``benches/settled.inc`` has found every
bias line and stage output common mode within 1 mV of its value a whole
number of periods later.

The ``startup`` figures with one and with two divider units are listed in
the following table, on the extracted first stage. The figures with one
unit at tt and slow-hot come from the 1500 ns bench on commit 00cf64e, the
others from the 700 ns bench on the same netlists. Every figure with two
units comes from commit a13dbad.

===================================  ===========  ===========
Corner                               One unit     Two units
                                     (ns)         (ns)
===================================  ===========  ===========
tt, 1.2 V, 27 C                      149          149
ss, 1.14 V, -40 C                    162          162
ff, 1.26 V, 85 C                     174          174
ff, 1.14 V, 85 C                     162          162
ss, 1.14 V, 85 C (slow-hot)          224          199
===================================  ===========  ===========

In the whole converter at slow-hot (``code`` with the bias lines written
out, extracted first stage, commit a13dbad), every bias line is within
0.6 mV of its value 32 periods later from 187.5 ns on, against 237.5 ns
with one divider unit. The stage-1 output common mode is the last to
settle. Its error fell by a factor of about 0.27 per period (2.56 mV at
224.5 ns, 0.70 mV at 249.5 ns and 0.17 mV at 274.5 ns), a rate set by the
0.3 um switches of ``cmfb1`` and not by the bias. With 0.6 um switches
(commit e190e84, amplifier failure notes, section 2.9) the stage-1 output
common mode moves 0.39 mV between the first counted hold of ``code`` at
slow-hot and its check 800 ns later (``code``, extracted, against the
1 mV check), and 0.09 mV at ff_low_hot.

The output common mode of stages 2 to 6 follows ``vbref2`` one to one, one
refresh later, so the ``ota2`` replica loop sets their start-up. Its Miller
capacitor is 150 fF, which makes the loop cross at 18.9 MHz at slow-hot.
With it the stage-2 common mode of the model's transfer deck moves 0.39 mV
over the settled span at slow-hot (0.82 mV with 250 fF), and that of
``loop2`` 0.02 mV (``model`` and ``loop2``, commit c9c04bf, extracted first
stage). What remains in the transfer deck is stage 1's own common-mode
error, which reaches the stage-2 output with a gain of about -0.24 (amplifier
failure notes, section 5).

4. Common mode
==============

The CMFB reference of each amplifier type comes from a replica of one
amplifier half in the bias cell, so the settled output common mode follows
``vcm`` at every corner. The ``loop`` bench writes the stage-1 error at the
end of the last full hold as ``cm_error_mv``, the larger of its two
operating points, and ``loop2`` that of stages 2 and 6. Except for
``loop2`` at ss, 1.14 V, -40 C, these runs came before the last change of
the replica compensation, which does not move their DC levels.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Stage 1 (mV)
     - Stages 2 and 6 (mV), ``loop2``
   * - tt, 1.2 V, 27 C
     - +0.40
     - -3.7, -3.1
   * - ss, 1.14 V, -40 C
     - -0.30
     - -10.8, -10.5
   * - ff, 1.26 V, 85 C
     - +2.63
     - +5.3, +5.4
   * - ss, 1.14 V, 85 C
     - -2.61
     - -10.3, -9.8

5. Power
=======

The shares of the 3.37 mW that the ``code`` run gives at tt were taken from
a 350 ns run of the converter at tt with a current probe in each block's
supply, averaged from 250 to 350 ns (``power_x.sp``, not kept).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Current (mA)
     - Power (mW)
   * - stage-1 MDAC (``ota1``, ``cmfb1``, five bootstraps, comparator networks)
     - 0.605
     - 0.73
   * - stages 2 to 6, each
     - 0.305
     - 0.37
   * - bias, replicas and ``vcmx`` divider
     - 0.512
     - 0.61
   * - ``clockgen``
     - 0.121
     - 0.15
   * - stage-1 comparators and decoder
     - 0.007
     - 0.008
   * - flash
     - 0.011
     - 0.014

6. Aims
=======

The figures below are against the aims of the slow-hot closure, all on the
schematic. The ``code`` runs are on commit e613389; the ``loop`` runs came
before its change of the replica compensation, which is not in the loop
that they probe.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Aim
     - Met
     - Best figure
   * - settling at slow-hot within 2 mV
     - yes
     - 0.113 mV
   * - loop gain at the +0.45 V residue at least 53 dB
     - no
     - 60.04 dB tt, 63.60 dB ss cold, 51.73 dB slow-hot, 50.54 dB ff hot
   * - phase margin at least 60 degrees
     - yes
     - 75.95 degrees ff hot
   * - common-mode phase margin at least 45 degrees
     - yes
     - 76.56 degrees ff hot
   * - code error at most 1 LSB at every corner
     - yes
     - 0 LSB tt and ss cold, 1 LSB ff hot and slow-hot
   * - 32-sample SNDR at least 48 dB at every corner
     - no
     - 50.48 tt, 51.70 ss cold, 50.16 slow-hot, 47.68 dB ff hot
   * - power under 4 mW at tt
     - yes
     - 3.37 mW

The peak-residue loop gain at fast-hot is limited by the first-stage load
cascodes, which leave saturation because ``xp`` sits at the 0.37 V gate
level of the second stage, and by the output cascode at the low end of the
swing. A wider output cascode gave 1 dB more open-loop gain at fast-hot in
an operating-point sweep of ``ota1`` (``ota_x.sp``) and is not applied.

7. Output headroom at ff, 1.14 V, 85 C (DR-21)
==============================================

The fourth locked corner ``ff_low_hot`` (ff, 1.14 V, 85 C, wcs passives)
leaves the first stage and the output stage the least headroom. Cause and
fix are in ``failures_amplifiers.rst`` section 4. Commit 8723f26 changed:

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Device
     - Size (was)
     - Reason
   * - MOL1, MOL2
     - 64/1 um, 16 units (88/1, 22)
     - 160 uA per side: more ro at the 0.3 V knee of the high output, and
       MO, MOC at a lower density; 235 V/us into 0.68 pF
   * - MO1, MO2
     - 36/0.3 um (30/0.3)
     - gm at the lower current, lower knee
   * - MOC1, MOC2
     - 25.69/0.4 um, 7 fingers (22/0.5, 6)
     - lower knee at the 0.375 V low output of the peak residue
   * - MK1, MK2
     - 5/0.5 um (10/0.5), then 10/0.15 um in commit 23b0583
     - 5/0.5 um: higher Vgs, so its source and the loads sit lower. The
       narrowing left MK in triode at ff_low_hot, and the 0.15 um device
       saturates there through its higher threshold (failure notes,
       section 4.4)
   * - R5 of ``bias``
     - 19 um (23 um)
     - ``vbncas`` 40 mV lower, for MK and MOC
   * - MAK, MAOC, MAO of ``bias``
     - 10/0.15, 12.85/0.4, 18/0.3 um
     - the replica follows the ``ota1`` densities at 80 uA

The pair runs at 40 uA per side at tt (was 51 uA), since its loads now
stand on 0.15 V. The ``ota1`` supply current at tt falls by about 0.16 mA
(0.19 mW) in the operating point of ``ota1`` alone. The ``code`` run at tt
on the extracted core (``/tmp/runs/ota1/code_tt``) gives 3.25 mW (was
3.45 mW), 1 LSB of largest error and 50.36 dB of 32-sample SNDR.

All loop and settle figures below are on the extracted core at commit
8723f26 (before: ``README.md`` results, and 00cf64e at ff_low_hot); cells
give gain (dB) / phase margin / common-mode phase margin (deg) /
common-mode error (mV) of ``loop``, then settling error (mV) and hold
step (V) of ``settle``.

.. list-table::
   :header-rows: 1

   * - corner
     - ``loop`` before
     - ``loop`` after
     - ``settle`` after
   * - tt
     - 59.69 / 74.5 / 76.5 / 5.72
     - 62.37 / 73.14 / 72.22 / 5.94
     - 0.054, 0.471
   * - ss_cold
     - 63.37 / 76.8 / 75.5 / 7.16
     - 65.52 / 74.98 / 74.43 / 6.70
     - 0.154, 0.493
   * - ff_hot
     - 50.15 / 68.3 / 76.9 / 3.26
     - 53.97 / 68.67 / 70.49 / 2.80
     - 0.069, 0.466
   * - ff_low_hot
     - 45.22 / 76.64 / 77.46 / 4.30
     - 48.18 / 76.50 / 74.32 / 4.53
     - 0.199, 0.466
   * - slow-hot
     - 51.27 / 76.9 / 82.2 / 8.40
     - 56.16 / 75.24 / 76.20 / 4.27
     - 0.376, 0.477

The 50 dB loop-gain row is met at tt, ss_cold, ff_hot and slow-hot, and
missed at ff_low_hot by 1.82 dB; the 53 dB aim is missed at ff_low_hot
(48.18 dB) and met elsewhere. Every other loop and settle row is met at
the five corners. With the short MK of commit 23b0583 the row is met at
ff_low_hot with 51.71 dB on the extracted core (commit e190e84), and the
figures of every corner are in section 4.4 of the failure notes.

With the lower ``vbncas``, ``loop2`` at ff_low_hot gives 78.21 degrees and
81.61 degrees of common-mode margin (53.9 dB of loop gain,
``/tmp/runs/ota1/loop2_fflh_r19``). The replica loops of ``bias`` give
73.26, 78.09, 64.02 and 71.57 degrees and 12.26, 12.13, 11.26 and 13.24 dB
of gain margin at tt, ss_cold, ff_hot and ff_low_hot
(``/tmp/runs/ota1/replica``). The ``mdac1`` sign-off run on 8723f26 gives
SIGNOFF PASS, DRC clean and LVS matched.

``front`` at tt on the extracted core (``/tmp/runs/ota1/front_tt``) gives
5.79 mV of sampled-value difference nominal and 5.85 to 7.45 mV over the
five mismatch samples (was 5.48 to 6.26 mV), and 1.18 to 4.56 mV of
stage-1 residue offset over them (was 0.86 to 3.76 mV, row at most 7.8 mV).
