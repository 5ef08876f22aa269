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
settle. Its error falls by a factor of about 0.27 per period (2.56 mV at
224.5 ns, 0.70 mV at 249.5 ns and 0.17 mV at 274.5 ns), a rate set by the
refresh of ``cmfb1`` and not by the bias, so the first counted hold of
``code`` passes the settled check with 0.3 mV of margin at slow-hot.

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
