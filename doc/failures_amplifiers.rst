=============================
Amplifier design failures
=============================

This file records the failures met while designing ``ota1``, ``ota2``,
``cmfb1``, ``cmfb2`` and ``bias``, with the cause and the fix of each. Figures
are schematic simulations, and each names the deck that produced it.
Decks named with ``_dev`` or ``_x`` were block or exploration runs made while
the cell was designed; they are not kept in the repository.

1. Bias cell
============

1.1 Zero-current operating point
--------------------------------

The first bias cell generated ``vbp`` through a cascode biased by ``vbncas``,
while ``vbncas`` was fed from a mirror of ``vbp``. The loop had a stable state
with no current, and the operating point settled there (``vbn`` at 0.04 V).
The references are now plain diodes driven from the input current, and
cascodes sit only on the output branches, so no self-biased loop remains and
no start-up circuit is needed.

1.2 Cascode bias did not track
------------------------------

``vbncas`` came from a long-channel diode. Its level did not follow the
short-channel output cascode, whose source fell to 0.1 V at ss, 1.14 V,
-40 C, and the OTA gain dropped to 55 dB (``loop_dev.sp``). ``vbncas`` now
comes from a diode-connected copy of the cascode unit standing on a
24 kohm rppd, so every cascode source sits near 0.24 V at every corner.

1.3 Bias lines took 300 to 500 ns to settle
-------------------------------------------

Every reference branch ran at 10 uA. The ``vbp`` line carries the gates of
all tail and output-load devices, about 5 pF in the whole converter, and the
input mirror of ``ibias`` had 4 um long devices. After a supply step ``vbp``
was slewed by 10 uA and ``vbn`` still moved by 1 mV after 400 ns at tt
(``long_x.sp``, stages 1 and 2). The ``vbp`` and ``vbn`` branches now run at
80 uA, ``vbncas`` at 40 uA and ``vbpcas`` at 20 uA, all at the old current
densities, and the ``ibias`` input mirror uses 1 um devices. With stages 1
and 2 every bias line is within 1 mV of its final value 100 to 125 ns after
the supply step (``long_y.sp``, ss, 1.14 V, -40 C and ff, 1.26 V, 85 C), and
in the whole converter at slow-hot within 212 ns, ``vcmx`` being the last
(``code_x.sp``). The four branches take 220 uA by design instead of 40 uA.

2. Amplifiers
=============

2.1 Output common mode off at fast corners
------------------------------------------

The common-mode control device of the OTA ran at a different drain voltage
from the ``vbn`` reference, and the long load devices were partly in triode.
At ff, 1.26 V, 85 C the output common mode settled 55 to 167 mV low in
two early versions. The control device is now cascoded like the loads, ``vbn`` comes
from a cascoded replica, and the load unit was widened to 2 um by 4 um to
lower its overdrive. The output common mode is within 23 mV of 0.6 V at the
four corners for ``ota1`` and within 34 mV for ``ota2`` (``loop_dev.sp``,
``loop2_dev.sp``).

2.2 Phase margin at fast and hot corners
----------------------------------------

The pole of the nulling resistor with the stage-1 node capacitance limited
the phase margin to 46 to 55 degrees at ff, 1.26 V, 85 C. The second-stage
device was moved from 0.5 um to 0.3 um length to shrink its gate, and the
Miller capacitor and the resistor were retuned to 183 fF and 3.8 kohm.
The differential margin of ``ota1`` is now at least 63.6 degrees at the four
corners (``loop_dev.sp``).

2.3 Memory through the output short
-----------------------------------

While the stage samples, the MDAC shorts the OTA outputs. The output step
couples into the stage-1 nodes through the Miller capacitors, and the
stage-1 nodes keep that state for hundreds of nanoseconds because nothing
defines their differential level during the sample phase. The state reached
the floating inputs through the gate-drain capacitance of the pair, so each
residue carried about 2% of the previous one (flip-around variant of
``settle_dev.sp``, tt). A PMOS cascode with its gate at ``vss`` now shields
the pair drains, which left about 0.5%. The first-stage outputs are now
shorted on the reset phase as well, which removes the rest (see the note on
the amplifier reset).

2.4 Output common mode 20 mV off at the corners
-----------------------------------------------

The CMFB reference was ``vbn``, which is the right level only if the tail
sources deliver their nominal current. The tail sits 0.34 V below ``vdda``
at ss, 1.14 V, 85 C and 0.5 V below it at ff, 1.26 V, 85 C, while their
reference diodes sit near 0.55 V, so channel-length modulation and, at
slow-hot, the edge of the triode region moved the needed ``cmfb`` level by
+23 mV at slow-hot and -21 mV at fast-hot against ``vbn`` (``ota_x.sp``,
operating points with a common-mode servo). Longer tail devices and an
all-controlled tail with a matched diode left -14 to +5 mV. The CMFB
reference now comes from a replica of one amplifier half in the bias cell
(``vbref1`` for ``ota1``, ``vbref2`` for ``ota2``), which sees the same tail
voltage. Its output is within 0.6 mV of the level that ``ota1`` needs at the
four corners (``rep_x.sp``).

2.5 Slow CMFB convergence
-------------------------

With 30 fF refresh capacitors against 60 fF sense capacitors the
common-mode error fell to about 0.78 of itself each period (``long_x.sp``,
tt), so a power-up took 20 periods to reach 1 mV. The refresh capacitors
are now four times the sense capacitors, and the error falls to about 0.2
per period. They load the outputs only while the stage samples.

2.6 Switch charge on the CMFB node
----------------------------------

With the replica reference the remaining common-mode error was the channel
charge that the sample-phase switches leave on ``cmfb`` when they open:
+9.4 mV on stage 1 and +16.2 mV on stage 2 at fast-hot (``long_y.sp``).
A dummy switch of the same width, with both ends on ``cmfb`` and its gate on
the hold phase, takes that charge back. The errors are now +2.5 mV and
+4.1 mV at fast-hot and +0.5 mV and -4.6 mV at tt (``long_yd.sp``).

2.7 Replica oscillation without load
------------------------------------

The ``ota1`` replica oscillated near 450 MHz at ss, 1.14 V, -40 C whenever
no refresh capacitor hung on its output, which showed in ``loop2`` as an
11.3 mV move of ``vbref1``. The 5 kohm nulling resistor held the loop gain
between -1.2 and +0.5 dB from 100 MHz to 1.3 GHz, past the 180 degree
point. The nulling resistors are now about 1/gm of each replica's second
stage and the Miller capacitors slightly larger. Both replicas keep at least
63 degrees and 10 dB of gain margin at the four corners, with and without a
refresh load (``repac_x.sp``, AC loop gain broken at the control gate).

2.8 Common mode calibrated while sampling
-----------------------------------------

A CMFB that tied ``cmfb`` to the shorted outputs while the stage sampled,
and charged the sense capacitors to ``vcm`` there, needs no reference. At
slow-hot its common-mode loop rang for the whole sample phase and the
output common mode of stages 1 and 2 drifted by 80 to 130 mV over 100 ns
(``long_n.sp``). It was dropped for the replica reference.

2.9 Common-mode start-up paced by the CMFB switches
---------------------------------------------------

At 85 C the stage-1 output common mode lost only about three quarters of
its error each clock period. The first counted hold of ``code`` at
slow-hot was 0.70 mV off against the 1 mV settled check, and ``loop`` at
tt, 1.14 V, 85 C was refused at 1.28 mV (crossings note). Transients of the
``loop`` deck at its zero-residue point, at slow-hot on the extracted core
of commit 8fac1d2 with the ``cmfb1`` devices edited in the extracted
netlist (``cm_x.sp``, not kept), give the error of the output common mode
at the end of each hold against its level at 274.5 ns. The variants are
listed in the following table (mV).

.. list-table::
   :header-rows: 1

   * - variant
     - 99.5 ns
     - 124.5 ns
     - 149.5 ns
     - 174.5 ns
     - 199.5 ns
   * - as drawn (Cs 240 fF, Ca 60 fF, 0.3 um switches)
     - 38.49
     - 11.71
     - 3.19
     - 0.79
     - 0.18
   * - Cs doubled
     - 40.76
     - 19.84
     - 7.75
     - 2.78
     - 0.96
   * - Cs tripled
     - 38.23
     - 28.60
     - 15.05
     - 7.07
     - 3.10
   * - Ca halved
     - 42.89
     - 10.07
     - 2.93
     - 0.82
     - 0.23
   * - ``vbref`` from an ideal copy of ``vbref1``
     - 43.86
     - 13.45
     - 3.80
     - 0.99
     - 0.25
   * - switches 0.6 um
     - 25.10
     - 5.11
     - 0.71
     - -0.02
     - -0.05
   * - switches 0.6 um, Cs doubled
     - 4.45
     - 1.44
     - -0.03
     - -0.16
     - -0.07

**Cause.** The rate is not the charge sharing of Ca against Cs, which
would give a fifth per period, nor the replica reference, since halving
Ca or feeding ``vbref`` from an ideal copy left it unchanged. Larger
refresh capacitors made it slower, and with Cs tripled they were still
9 mV from ``vcm - vbref1`` at the end of the hold. The 0.3 um
switches, although their gates are boosted, leave the refresh and the
sharing short of their end within a 12.5 ns phase at 85 C.

**Fix.** All nine switches of ``cmfb1`` are 0.6 um, the dummy included, so
that it still matches MS7 and MS8. Cs is kept. Doubling it as well
gave no better figure at 174.5 ns and doubles the load on ``vbref1``. In
the same transient the settled output common mode moved from 597.17 to
598.54 mV, towards ``vcm``.

**Figures.** The settled checks of the benches on commit e190e84
(extracted core, runs ``/tmp/runs/core/v_*``) give the move of the stage-1
output common mode over the counted span in the following table (mV,
against the 1 mV check). Before is commit 8fac1d2 where it was run, and
for ``code`` at slow-hot the run on a13dbad of the start-up section of the
amplifier note.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - before
     - after
   * - ``loop``, tt (zero and +0.45 V residue)
     - not run
     - 0.08, 0.09
   * - ``loop``, ss_cold
     - not run
     - 0.16, 0.13
   * - ``loop``, ff_hot
     - not run
     - 0.30, 0.30
   * - ``loop``, ff_low_hot
     - 0.25, 0.11
     - 0.21, 0.25
   * - ``loop``, slow-hot
     - not run
     - 0.03, 0.19
   * - ``loop``, tt, 1.14 V, 85 C
     - refused, 1.28
     - 0.01, 0.22
   * - ``code``, slow-hot
     - 0.70
     - 0.39
   * - ``code``, ff_low_hot
     - not run
     - 0.09
   * - ``settle``, slow-hot
     - 0.44
     - 0.49
   * - ``settle``, ff_hot, ff_low_hot
     - not run
     - 0.44, 0.36

The refresh no longer sets the pace. In the zero-residue transient at
ff_hot the stage-1 common mode now overshoots to -0.62 mV at 149.5 ns and
returns with ``vbn``, ``vbncas`` and ``vbref1``, which are still 0.14 to
0.20 mV from their levels there (0.44 mV at 174.5 ns before, monotonic).
In ``settle`` the hold-end common mode alternates by about 2 mV with the
sign of the full-scale residue, and ``vcmx`` and ``vbref1`` ripple with
it (0.56 mV on ``vcmx`` at slow-hot), so its figure follows those lines
and did not change. The 0.3 mV aim is met in ``loop`` at every corner but
ff_hot, where the move is 0.30 mV, and missed in ``code`` at slow-hot and in
``settle`` at 85 C, where the bias lines set the remainder.

3. Simulator traps
==================

3.1 Floating nodes in the loop probe
------------------------------------

A 1 Tohm resistor from the floating OTA inputs to ``vcmx`` moved the
operating point by volts, because the gate leakage of the pair flows through
it. The loop decks use 1 TH inductors instead, which are shorts at DC and
open in AC.

3.2 Latched operating point with a common-mode servo
----------------------------------------------------

The servo that holds ``cmfb`` at its switched-capacitor steady state found a
second solution with ``cmfb`` at -1.4 V. At that level the sample-phase CMFB
switches conduct and drag ``vbref`` down with it. The servo output is now
limited to at least 0.4 V.

3.3 Initial condition on the CMFB node
--------------------------------------

An ``.ic`` of 0.58 V on ``cmfb`` started the transient with the outputs at
1.1 V, because the common-mode gain from ``cmfb`` to the outputs is about
57 dB and 1 mV of error moves them by 0.5 V. The CMFB then needed more than
six clock periods to recover. The transient decks take the operating point
from the same servo as the loop decks and disconnect it 10 ps into the run.

3.4 Feedback capacitor on the shorted outputs
---------------------------------------------

When ``Cf`` stays on the OTA outputs during the sample phase, as in the
plain variant of ``settle_dev.sp``, the OTA drives about 19 mV across the
output short and ``Cf`` stores it. Each residue then carried 5.5% of the
previous one at tt. In the flip-around MDAC ``Cf`` sits on the input during
sampling and never sees the short, so the accuracy figures come from the
flip-around variant, and a bench built on the plain configuration will
report this error.

4. Output headroom at fast-hot and the low supply (DR-21)
=========================================================

4.1 Loop gain at the peak residue below 50 dB
---------------------------------------------

The review ran ``loop`` on the extracted ``mdac1_core`` at ff, 1.14 V,
85 C, which the three older locked corners left out, and found 45.22 dB
(wcs passives) against the 50 dB row; the locked corner ``ff_low_hot`` now
holds this point. The baseline run on commit 00cf64e
(``/tmp/runs/base_loop_fflh``, extracted) gave 45.22 dB, 76.64 degrees,
77.46 degrees of common-mode margin and 4.30 mV of common-mode error there.

**Cause.** Operating points of ``ota1`` alone, with the bias cell and an
ideal common-mode servo (``ota_op_x.sp``, schematic, not kept), give the
drain-source voltage and the intrinsic gain gm/gds of each device, at zero
residue and, for the output stage, at the high (0.825 V) and low (0.375 V)
output of the +0.45 V residue; the -0.45 V point is the same with the halves
swapped. A device in saturation shows gm/gds of 15 or more here.

.. list-table:: before, commit 00cf64e (Vds in V / gm/gds)
   :header-rows: 1

   * - corner
     - xp (V)
     - MQ
     - MK
     - ML
     - MOC high / low
     - MOL high / low
     - stage 1, whole OTA at 0 and 0.45 V (dB)
   * - tt
     - 0.445
     - 0.13 / 2
     - 0.21 / 15
     - 0.24 / 3
     - 0.62 / 26, 0.19 / 8
     - 0.38 / 51, 0.82 / 164
     - 34.0; 74.2, 70.8
   * - ss_cold
     - 0.522
     - 0.11 / 2
     - 0.28 / 20
     - 0.24 / 12
     - 0.61 / 28, 0.18 / 12
     - 0.32 / 43, 0.77 / 153
     - 36.8; 77.6, 74.9
   * - ff_hot
     - 0.373
     - 0.13 / 2
     - 0.15 / 5
     - 0.23 / 1
     - 0.63 / 25, 0.21 / 7
     - 0.43 / 61, 0.89 / 175
     - 26.4; 64.9, 60.9
   * - ff_low_hot
     - 0.365
     - 0.14 / 2
     - 0.11 / 2
     - 0.26 / 2
     - 0.59 / 23, 0.17 / 4
     - 0.32 / 27, 0.77 / 148
     - 23.3; 61.8, 54.7
   * - slow-hot
     - 0.469
     - 0.13 / 2
     - 0.22 / 13
     - 0.25 / 2
     - 0.61 / 24, 0.19 / 5
     - 0.32 / 27, 0.77 / 149
     - 29.8; 67.8, 61.7

The older sweep is confirmed: at fast-hot the load cascode MK leaves
saturation (0.11 V, gm/gds 2 at ff_low_hot; 0.15 V, 5 at ff_hot), with
the load ML, and the first stage falls from 34 dB at tt to 23 dB. Three
facts of the stack set this. ``xp`` sits at the gate level of MO, which
falls to 0.365 V at ff and 85 C, while ``yp`` stays near the 0.24 V that
the ``vbncas`` resistor sets at every corner, so MK keeps only 0.11 V. ML
is a copy of the long, high-overdrive ``vbn`` unit and needs 0.4 V to
saturate at ff_low_hot (its gm/gds is 3.5 at 0.30 V and 17 at 0.40 V), so
it runs as a resistor at every corner but ss_cold. The pair cascode MQ,
whose gate is at vss, is in triode at every corner: it saturates only while
``xp`` is below the PMOS threshold, and ``xp`` is an NMOS gate level above
it. At the peak residue the output stage loses a further 7 dB at
ff_low_hot: the output cascode MOC on the low side has 0.17 V (gm/gds 4),
and the PMOS load MOL on the high side sits at its 0.3 V knee (gm/gds 27),
which the ``vbp`` overdrive fixes and the 1.14 V supply leaves no room
above. At 1.26 V the same MOL has 0.43 V, which is why the older corner
ff_hot gave 5 dB more.

**Fix.** ``vbncas`` is 40 mV lower (R5 of ``bias`` 19 um instead of
23 um), which gives MK and MOC their drain voltage back where ``xp`` is low;
ML, a resistor in every case, takes the lower ``yp``. MK is narrowed to
5 um so that its source sits lower still at the same ``vbncas``. The output
stage runs at 16 ``vbp`` units, 160 uA (was 22, 220 uA): the load keeps
its knee but gains ro, and MO and MOC run at a lower density. MO is 36 um
(was 30) to keep gm at the lower current, MOC has 7 fingers at 0.4 um
(was 6 at 0.5 um) for a lower knee. The replica of ``bias`` follows (MAK,
MAOC, MAO at the new densities). The operating points after the fix
(``bias`` R5 19 um, commit 8723f26):

.. list-table:: after, commit 8723f26 (Vds in V / gm/gds)
   :header-rows: 1

   * - corner
     - xp (V)
     - MQ
     - MK
     - ML
     - MOC high / low
     - MOL high / low
     - stage 1, whole OTA at 0 and 0.45 V (dB)
   * - tt
     - 0.405
     - 0.15 / 4
     - 0.25 / 16
     - 0.15 / 1
     - 0.62 / 24, 0.19 / 12
     - 0.38 / 51, 0.82 / 164
     - 33.4; 74.8, 72.7
   * - ss_cold
     - 0.488
     - 0.13 / 4
     - 0.33 / 21
     - 0.15 / 2
     - 0.62 / 26, 0.19 / 15
     - 0.32 / 43, 0.77 / 154
     - 36.2; 78.3, 76.5
   * - ff_hot
     - 0.325
     - 0.15 / 4
     - 0.18 / 6
     - 0.14 / 0
     - 0.62 / 22, 0.20 / 9
     - 0.44 / 61, 0.89 / 175
     - 25.8; 66.4, 63.7
   * - ff_low_hot
     - 0.320
     - 0.15 / 4
     - 0.15 / 3
     - 0.17 / 1
     - 0.58 / 21, 0.16 / 6
     - 0.32 / 27, 0.77 / 148
     - 22.8; 62.6, 57.7
   * - slow-hot
     - 0.423
     - 0.14 / 4
     - 0.27 / 14
     - 0.16 / 1
     - 0.60 / 21, 0.18 / 8
     - 0.32 / 27, 0.77 / 149
     - 31.0; 70.5, 66.5

The peak-residue gain of the OTA rises by 3.0 dB at ff_low_hot and by 2 to
5 dB elsewhere; the loss from zero to the peak residue at ff_low_hot falls
from 7.1 to 4.9 dB. The high-side MOL is unchanged and remains the limit.

**Still missed.** The extracted ``loop`` at ff_low_hot gives 48.18 dB
(below) against the 50 dB row. A ``vbncas`` 80 mV lower (R5 15 um) gave
51.88 dB there on the schematic core, but the stage-1 output common mode
then converged one clock period later after power-up: the benches' check
that it moves less than 1 mV over the four periods from 174.5 ns refused
the run at 85 C (``loop`` extracted: 1.12 mV at ff_low_hot, 1.05 mV at
slow-hot; ``settle``: 4.83 mV at ff_hot). The output driver MO then had
0.15 V at ff_hot, at its knee, and during start-up the output stage
followed the still-settling ``vbncas``. R5 17 um still moved 1.96 mV
(``loop``, ff_hot); 19 um moved 0.49 mV. The remaining 1.8 dB needs room
for the high-side load, that is a ``vbp`` of lower overdrive for the
output loads or a larger MOL for the same current, or a start-up of the
bias lines that lets ``vbncas`` go lower; both lie outside this change.

4.2 Figures before and after
----------------------------

All on the extracted ``mdac1_core``. Before: the CI run on cfa53b1 as given
in ``README.md`` (its netlists are those of 00cf64e), and for ff_low_hot the
run on 00cf64e named above. After: commit 8723f26; ``loop`` runs in
``/tmp/runs/ota1/`` as named, ``settle`` at the four locked corners from
``signoff run signoff/mdac1.toml`` and at slow-hot from ``signoff sim``.
Each cell gives loop gain (dB) / phase margin (deg) / common-mode phase
margin (deg) / common-mode error (mV), then settling error (mV) and hold
step (V).

.. list-table::
   :header-rows: 1

   * - corner
     - ``loop`` before
     - ``loop`` after
     - ``settle`` before
     - ``settle`` after
   * - tt
     - 59.69 / 74.5 / 76.5 / 5.72
     - 62.37 / 73.14 / 72.22 / 5.94 (``loop_tt``)
     - 0.046, 0.469
     - 0.054, 0.471
   * - ss_cold
     - 63.37 / 76.8 / 75.5 / 7.16
     - 65.52 / 74.98 / 74.43 / 6.70 (``loop_ssc``)
     - 0.175, 0.489
     - 0.154, 0.493
   * - ff_hot
     - 50.15 / 68.3 / 76.9 / 3.26
     - 53.97 / 68.67 / 70.49 / 2.80 (``r19_loop_ffh``)
     - 0.040, 0.466
     - 0.069, 0.466
   * - ff_low_hot
     - 45.22 / 76.64 / 77.46 / 4.30
     - **48.18** / 76.50 / 74.32 / 4.53 (``r19_loop_fflh``)
     - not run
     - 0.199, 0.466
   * - slow-hot
     - 51.27 / 76.9 / 82.2 / 8.40
     - 56.16 / 75.24 / 76.20 / 4.27 (``r19_loop_sh``)
     - 0.290, 0.475
     - 0.376, 0.477 (``settle_sh``)

The ``r19_*`` runs were made on a copy of the working tree that differs from
8723f26 only in a schematic comment. The design of 4.1 with R5 15 um gave,
on the extracted core, 60.78 / 72.8 / 73.38 / 4.42 at tt and
63.63 / 75.39 / 75.93 / 5.83 at ss_cold, and on the schematic core 51.88 /
84.6 / 76.58 / 1.46 at ff_low_hot and 55.18 / 75.01 / 71.71 / 3.88 at
ff_hot; its extracted runs at 85 C gave no figure for the reason given
above. ``loop2`` at ff_low_hot (``ota2`` sees the lower ``vbncas``) and the
replica loops of ``bias`` at the four locked corners stay met (section 7 of
``amplifiers.rst``). The ``mdac1`` sign-off run gives DRC clean and LVS
matched on the redrawn core.

4.3 Attempts on the loop gain at ff_low_hot
-------------------------------------------

The attempts are listed in the following table, all on the extracted
``mdac1_core`` with the ``loop`` bench.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result at ff_low_hot
   * - 1
     - The output stage and cascodes of 4.1, ``vbncas`` 40 mV lower (R5
       19 um), commit 8723f26
     - 48.18 dB, every other ``loop`` and ``settle`` figure met at the four
       locked corners and slow-hot
   * - 2
     - As 1 with R5 15 um, on the merged tree that also carries the second
       ``vcmx`` divider units (``bias`` start-up)
     - No figure. The settled check refused the run at every 85 C point,
       with the stage-1 output common mode moving 1.16 mV (``loop``,
       ff_low_hot), 1.08 mV (``loop``, slow-hot), 4.20 mV (``loop``,
       ff_hot) and 4.81 mV (``settle``, ff_hot) over the counted span.
       ss_cold gave 63.62 dB.
   * - 3
     - MK 10 um by 0.15 um (was 5 um by 0.5 um), replica MAK alike, R5
       kept at 19 um, commit 23b0583. The ``cmfb1`` switches of 2.9
       follow in commit e190e84.
     - 51.70 dB on 23b0583 and 51.71 dB on e190e84, with the settled
       check passed. The 50 dB row is met at every corner.

Attempt 2 showed that a lower ``vbncas`` trades the loop gain against the
common-mode start-up. Attempt 3 leaves ``vbncas`` where attempt 1 put it
and moves the saturation edge of MK instead.

4.4 Attempt 3: a short load cascode
-----------------------------------

**Cause.** The operating points of 4.1 show that MK leaves saturation at
ff_low_hot whatever its width. MK saturates only while ``vbncas`` stays
below ``xp`` plus its own threshold, because its overdrive appears on both
sides of that condition. ``xp`` is the 0.32 V gate level of MO, and MK at
0.5 um has a threshold of 0.22 V with its source at 0.17 V, so
``vbncas`` (0.59 V) stands 50 mV too high. The conductance at ``xp`` is
then 35 uS, of which 32 uS comes down through MK and ML and 3 uS through
the pair and MQ, so the first stage gives 23 dB. At 0.15 um the
threshold of MK is 0.36 V at the same bias (the threshold rises as the
channel shortens, process specification section 2.1). It is 10 um wide so
that the pair current and the ``cmfb`` level stay where they were: 5 um at
0.15 um gave 37 uA and ``cmfb`` at 0.43 V at ff_low_hot, against 43 uA and
0.49 V. Other means were weighed on the same operating points at
ff_low_hot. A 0.3 um MOC gave 0.2 dB, R5 at 17 um 0.4 dB (but 0.7 dB less
at slow-hot), and output loads twice as wide on a gate line 75 mV
closer to ``vdda`` 0.9 dB. None was applied.

Operating points of ``ota1`` with the bias cell and an ideal common-mode
servo (``ota_op_x.sp``, schematic, not kept), before (commit 8fac1d2) and
after (commit e190e84), are listed in the following table. MK is given as
Vds (V) / gm/gds, the gains in dB.

.. list-table::
   :header-rows: 1

   * - corner
     - MK before
     - MK after
     - stage 1 before / after
     - OTA at 0.45 V before / after
   * - tt
     - 0.25 / 16
     - 0.26 / 11
     - 33.4 / 30.0
     - 72.7 / 69.3
   * - ss_cold
     - 0.33 / 21
     - 0.36 / 16
     - 36.6 / 33.3
     - 77.0 / 73.7
   * - ff_hot
     - 0.18 / 6
     - 0.18 / 8
     - 25.6 / 26.5
     - 63.5 / 64.4
   * - ff_low_hot
     - 0.15 / 3
     - 0.14 / 6
     - 23.0 / 26.8
     - 57.9 / 61.8
   * - slow-hot
     - 0.26 / 14
     - 0.27 / 10
     - 31.5 / 28.7
     - 66.9 / 64.1

The short MK has a lower intrinsic gain, so the corners where it was
already saturated lose about 3 dB. The loop gain is now spread between
51.7 and 62.8 dB instead of 48.2 to 65.5 dB.

**Figures.** All on the extracted core, ``signoff sim`` with ``-j 1``.
Before: the README results (CI run on cf28279) and, at ff_low_hot, the
run on 8fac1d2 in ``/tmp/runs/core/base_loop_fflh``. After: commit
e190e84, runs ``/tmp/runs/core/v_*``. The two crossings come from the
crossings note (commit 4efd9a2) and from ``signoff sim`` with the same
throw-away configuration. Each ``loop`` cell gives loop
gain (dB) / phase margin / common-mode phase margin (deg) / common-mode
error (mV).

.. list-table::
   :header-rows: 1

   * - corner
     - ``loop`` before
     - ``loop`` after
     - ``settle`` error (mV) and hold step (V), before / after
   * - tt
     - 62.35 / 73.15 / 72.19 / 5.98
     - 59.39 / 73.41 / 71.63 / 6.47
     - not run
   * - ss_cold
     - 65.50 / 75.00 / 74.43 / 6.77
     - 62.79 / 75.86 / 72.97 / 4.97
     - not run
   * - ff_hot
     - 53.96 / 68.68 / 70.43 / 2.80
     - 54.83 / 68.19 / 72.21 / 2.54
     - 0.037, 0.466 / 0.026, 0.466
   * - ff_low_hot
     - 48.16 / 76.52 / 74.30 / 4.56
     - **51.71** / 75.94 / 75.73 / 3.25
     - 0.179, 0.466 / 0.160, 0.466
   * - slow-hot
     - 56.13 / 75.26 / - / -
     - 53.79 / 75.04 / 77.25 / 2.38
     - 0.344, - / 0.368, 0.477
   * - tt, 1.14 V, 85 C
     - no figure (settled check, 1.28 mV)
     - 52.51 / 71.52 / 75.40 / 1.75
     - not run
   * - ff, 1.26 V, 85 C, wcs
     - 50.99 / 76.61 / 73.01 / 4.47
     - 54.97 / 76.02 / 74.28 / 3.25
     - not run

The other benches on e190e84, all extracted, are given below with the
README figure of the CI run on cf28279 in parentheses. ``code`` gives
1 LSB of largest error and 48.15 dB of 32-sample SNDR at ff_low_hot
(1 LSB, 48.09 dB) and 1 LSB and 49.88 dB at slow-hot (1 LSB, 50.11 dB).
``front`` at tt gives 5.75 mV of sampled-value difference (5.75 mV) and
40.7 ps of aperture delay (40.7 ps). Over the five mismatch samples it
gives 5.96 to 7.29 mV of sampled-value difference (5.20 to 7.22 mV) and
1.53 to 6.93 mV of stage-1 residue offset (1.04 to 4.19 mV), against the
7.8 mV row. The offset margin shrank to 0.87 mV. The short MK has 1.5 um2
of gate against 2.5 um2, and a wider MK (20 um gave the same loop gain on
the operating points) would regain part of it. ``startup`` at slow-hot gives
174 ns (174 ns). The replica loops of ``bias`` give 73.09 degrees and
12.62 dB of gain margin at tt (73.25, 12.26) and 71.57 degrees and
13.09 dB at ff_low_hot (71.57, 13.24). ``make layout`` and the ``drc``
and ``lvs`` checks of ``signoff/mdac1.toml`` give no DRC violation and
a matched LVS, with the core size unchanged.

The 50 dB row is met at every corner. The 53 dB aim is missed at
ff_low_hot by 1.29 dB and met at the other corners. The high-side output
load at its 0.3 V knee is again the limit, and a gate line of lower
overdrive for the output loads remains the next step.

5. Later-stage common mode at start-up
======================================

5.1 Cause
---------

The transfer deck of the model reads the stage-2 output common mode at
187 ns and 287 ns, and at slow-hot (ss, 1.14 V, 85 C) it moved 0.82 mV of
the 1 mV allowed (``model``, commit 8fac1d2, extracted first stage). In
``loop2`` the same common mode reached its final value only at 237 ns, and
at ``reltol=1e-3`` integration error was enough to push it past the check.

The ``cmfb2`` refresh is not the pace setter. With ideal sources in place of
the bias cell, at the cell's own operating point, the stage-2 common mode of
a ``loop2`` copy (``loop2_x.sp``, slow-hot) was within 0.1 mV of its final
value from 137 ns on, and doubling the refresh capacitors left the real
start-up as it was. The stage outputs follow ``vbref2`` one to one, since
each hold charges the refresh capacitors to ``vcm`` minus ``vbref2``, and
``vbref2`` was the slowest bias line. Its replica loop closes through the
4 um long control device and crossed at only 11.2 MHz at slow-hot
(``replica``), so ``vbref2`` settled with a time constant of 11.6 ns in the
bias cell alone and of 15 to 20 ns with the refresh capacitors of three
stages switching on it. In ``loop2_x.sp`` it was still 21 mV high at 87 ns
and 0.38 mV low at 162 ns, and each error reached the outputs one refresh
later.

A second, smaller path is the input common mode. It reaches the summing
nodes in hold, and the ``cmfb`` level that ``ota2`` needs depends on it.
A 10 mV step of the stage-2 input common mode moved the settled stage-2
output common mode by -2.38 mV, a gain of -0.24, and stage 3 followed its
own input with a gain of -0.33 (``loop2_x.sp``, slow-hot). In the transfer deck the
stage-2 common mode therefore carries about a quarter of the stage-1
common-mode error, with the sign reversed.

5.2 Fix
-------

The Miller capacitor of the ``ota2`` replica was reduced from 250 fF to
150 fF (``CBC``, 10 um square), and its nulling resistor raised from 3.1 to
4.7 kohm (``RBZ``, 9 um) to hold the loaded phase margin. The loop now
crosses at 18.9 MHz at slow-hot. The DC levels of the bias cell do not
change. A refresh capacitor twice as large on top of this took the transfer
figure from 0.39 mV to 0.31 mV but moved the settled stage-2 common mode by
-0.27 mV, so it was not kept.

The figures before (commit 8fac1d2) and after (commit c9c04bf) are listed
in the following table, at slow-hot on the extracted first stage unless a
row names another corner. The ``replica`` rows are schematic runs of the
bias cell.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Before
     - After
   * - ``model``, transfer deck, stage-2 common-mode move over the span (mV)
     - 0.820
     - 0.386
   * - ``model``, transfer deck, largest move of the settled check (mV)
     - 0.820, stage 2
     - 0.625, stage 1
   * - ``loop2``, largest move of the settled check (mV)
     - 0.082
     - 0.020
   * - ``loop2``, stage-2 and stage-6 common mode against ``vcm`` (mV)
     - -13.97, -13.52
     - -13.71, -13.26
   * - ``replica``, ``vbref2`` loop crossing with refresh load (MHz)
     - 11.2
     - 18.9
   * - ``replica``, worst phase margin of the four locked corners (deg)
     - 64.03, ff_hot
     - 55.0, ff_hot, ``vbref2`` loop with refresh load
   * - ``replica``, worst gain margin of the four locked corners (dB)
     - 11.26
     - 10.1

At tt the stage-2 move of the transfer deck fell from 0.063 mV to 0.010 mV,
and at tt, 85 C from 0.381 mV to 0.249 mV. The ``loop2`` settled check
moved at most 0.038 mV at tt, ss_cold, ff_hot and ff_low_hot. Its phase
margins, the SNDR of the model at tt and slow-hot, ``startup`` (149 ns at
tt, 174 ns at slow-hot), ``settle`` at tt (0.030 mV, 0.471 V) and ``code``
at slow-hot (1 LSB, 50.11 dB) are those of the results table of the
README to the printed digit. In the ``code`` run at slow-hot the moves of
the stage-2 to stage-6 common modes over the settled span went from 0.078,
0.216, 0.074, 0.163 and 0.093 mV to 0.042, 0.236, 0.018, 0.196 and
0.006 mV. Stages 3 and 5 are read at 249.5 ns, where their inputs still
carry the stage-1 error of one and two periods earlier through the input
path of 5.1, which this change does not touch.

The later-stage common mode against ``vcm`` in ``loop2`` rose by 0.26 mV
at tt (-4.83 to -4.57 mV) and at slow-hot, because the faster replica
recovers more of the refresh kick on ``vbref2`` before the end of each hold.

Stage 2 of the transfer deck is now paced by stage 1 through the input
path of 5.1. Its error at 187 ns is -0.39 mV, of which about -0.15 mV is a
quarter of the stage-1 error at 174.5 ns and the rest the refresh of that
error from earlier periods. The transfer figure falls further only when the
stage-1 common mode settles faster.

6. Stage-1 output common mode at ss, 1.14 V, -40 C, bcs passives
=================================================================

6.1 Cause
---------

At the crossing ss_cold_bcs the ``loop`` bench gives -4.92 mV at zero
residue and -11.23 mV at +0.45 V against the 10 mV of ``cm_error``
(``loop``, commit e4378ad, extracted core). The replica is not the cause.
Operating points of ``ota1`` with the bias cell and an ideal common-mode
servo (schematic, not kept) put the ``cmfb`` level that ``ota1`` needs
within 0.2 to 0.8 mV of ``vbref1`` at the four locked corners, slow-hot
and the crossing, at both residues. The replica's second stage stands at
``vbref1`` (0.51 V at the crossing) instead of ``vcm``, so ``x1`` sits
4 mV above ``xp``, which through MK is worth only 0.33 mV.

Copies of the ``loop`` deck with more nodes saved (extracted core, not
kept) show that the error is set in the switched-capacitor loop. The held
output common mode is kicked by the hold start, overshoots to +7 to
+14 mV and is still falling when it is read at 274.5 ns. ``vbncas``
carries no decoupling and rings by about 3 mV over each hold. The load ML
of ``ota1`` runs as a resistor under the short MK (0.10 V across it at the
crossing), so its current follows ``vbncas``. One millivolt on the
``vbncas`` of ``ota1`` alone needs 1.24 mV more ``cmfb`` at the crossing,
against 0.84 mV at ss_cold, because the bcs resistor R5 puts ``vbncas``
41 mV lower. With the CMFB charge held, that moves the output common mode.
With ``vbncas`` from an ideal source the +0.45 V point gave -6.62 mV
instead of -11.23 mV.

The residue adds an odd share. In the drawn core ``outp`` couples 2.62 fF
to ``cmfb`` and ``outn`` 1.58 fF, so the +0.45 V residue, the only sign
``loop`` runs, leaves charge on the floating ``cmfb`` node. With 2 pF on
``vbncas``, +0.45 V gave -7.23 mV, -0.45 V gave -1.78 mV, and the two
couplings made equal gave -5.20 mV at +0.45 V. The remaining -4.4 mV at
zero residue, left with every bias line ideal, is the charge balance of
the CMFB switches and was not taken further.

6.2 Fix
-------

A decoupling capacitor on ``vbncas`` in ``bias`` (``CNC``) was tried on the
exploration decks at the crossing at +0.45 V: 0.5 pF gave -8.86 mV, 1 pF
-7.80 mV, 1.5 pF -7.44 mV, 2 pF -7.23 mV and 4 pF -6.83 mV. The 2 pF
design gave 7.22 mV in ``loop`` at the crossing (settled check 0.85 mV),
but the same bench refused the run at tt and ss_cold. The stage-1 common
mode moved 1.28 mV and 0.96 mV over the counted span, because the larger
capacitor delays ``vbncas`` and with it the replica references by about a
period at power-up. With 1 pF ``loop`` gave 7.80 mV at the crossing, 4.32 mV at tt and
5.78 mV at ss_cold (against 4.98 mV before), each with its settled check
passed and its loop gain within 0.1 dB of before (scratch branch, extracted
core). No other bench and no other corner was run with it, so it is not
part of the design.

7. Stage-1 loop gain at the full-scale residue
==============================================

7.1 Cause
---------

A full-scale input of 0.5 V differential gives a first residue of 0.5 V,
and ``loop`` probed zero residue and +0.45 V only. The ``loop`` deck with
its sources moved to full scale gave 49.52 dB at ff_low_hot on the design
of commit 7273f83 (extracted core), as in the CI run on commit 43019f5,
against 51.71 dB at +0.45 V and the
50 dB of ``loop_gain``. The outputs of ``ota1`` then sit at 0.35 V and
0.85 V.

Operating points of ``ota1`` with the bias cell, an ideal common-mode servo
and an ideal differential servo that holds the outputs apart (schematic,
``ota_op_x``, not kept) give the open-loop gain at ff_low_hot as 66.36,
60.87 and 58.63 dB at 0, 0.45 and 0.5 V of differential output. At 0.5 V
both output devices sit at or past the edge of saturation. The load MOL on the high side
has 0.29 V against a saturation voltage of 0.257 V, and its conductance
rises from 12.9 uS at zero to 55.7 uS. The cascode MOC on the low side has
0.143 V against 0.196 V, and the conductance of the MOC and MO stack rises
from 10.1 uS to 37.7 uS.

7.2 Attempts
------------

The attempts are listed in the following table. None is in the design, and
``loop_gain`` stands in ``signoff/pending`` with the figure of the present
design. The first two were taken on the operating points alone, at
ff_low_hot and 0.5 V of output, with the schematic ``ota1``. The others
ran as ``signoff sim`` on the extracted core, attempts 3 and 5 on working
trees that were not committed and attempt 4 as commit 5da2fd6, in its CI
run and in ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result
   * - 1
     - MOL longer at the same W/L on ``vbp``, 0.5 to 4 um
     - The saturation voltage stays between 0.254 and 0.259 V, because it
       follows the overdrive of the ``vbp`` diode. 2 um gave 1.2 dB at four
       times the gate area, 1.3 um 0.5 dB. Not taken, because the longer
       loads do not fit the ``ota1`` row beside ``cmfb1``.
   * - 2
     - MOL on a gate line of half the ``vbp`` density, from a diode and a
       ``vbn`` sink inside ``ota1``, at twice the width
     - 1.2 dB, with the output stage at 209 uA instead of 167 uA, two
       more devices, a new node to start up and twice the load area. Not
       taken for the same floor-plan reason.
   * - 3
     - MO 43.2 um by 0.2 um in 12 fingers (was 36 by 0.3 in 10), MOC
       29.36 um by 0.2 um in 8 fingers (was 25.69 by 0.4 in 7), the
       replica MAO and MAOC of ``bias`` alike
     - 59.72 dB on the operating points. ``loop`` gave 50.42 dB at
       ff_low_hot and 50.43 dB at tt, 1.14 V, 85 C, but ``front`` at tt
       gave up to 10.98 mV of residue offset against 7.8 mV (7.3).
   * - 4
     - As 3, with MK 18.5 um wide in 3.7 um fingers (was 10 um in 2 um)
       and the replica MAK alike
     - Residue offset 0.73 to 4.12 mV and 50.42 dB at ff_low_hot, but in
       CI (commit 5da2fd6) ``settle`` and the model's transfer deck at
       slow-hot refused their settled checks (stage-1 output common mode
       1.82 and 2.11 mV), and the AC operating point of ``loop`` at
       +0.45 V failed at ss_cold.
   * - 5
     - As 3, with MK 14 um wide and MAK alike
     - Residue offset 0.02 to 7.13 mV, but ``settle`` at slow-hot refused
       its settled check (1.04 mV).

7.3 Findings of the attempts
----------------------------

The short MOC of attempt 3 has a threshold about 75 mV higher, so it stays
nearer saturation at the low output (0.154 V against 0.173 V, gm/gds 6.4
against 4.3), and the short MO keeps ``xp`` 13 mV higher for MK. The
residue offset of attempt 3 does not come from the new devices. On the
operating points a 1 mV threshold step moves the input-referred offset by
1 mV in MP1, 0.28 mV in MK1, 0.23 mV in ML1, 0.034 mV in MO1 and 0.003 mV
in MOC1, with the same figures within 0.002 mV on both designs. The
extracted core has six more fingers, each a device with its own draw, so
the five samples drew other values. The present design's spread of 1.53
to 6.94 mV therefore rests on its particular draws, and a wider MK, the
smallest device with a large share, is the lever. In attempts 4 and 5 the
wider MK slowed the start-up of the stage-1 output common mode at slow-hot
(``settle`` on attempt 3 alone gave 0.58 mV, on the present design
0.57 mV).

The remaining means are those of attempts 1 and 2, which need a longer
``ota1`` row and so a new floor plan of the core, or warm-up periods added
to ``settle`` and the transfer deck for attempt 4 or 5.

7.4 The full-scale points of ``loop``
-------------------------------------

``loop`` now probes zero, +0.45 V and full scale at both signs, and its
time-out is 20 minutes for the four transients. With 12 warm-up periods
on the present design the -0.5 V point moved the stage-2 output common
mode by 0.33 mV over the settled check at ff_low_hot, and by 1.19 mV on
attempt 3. The deck runs 13 periods. At the crossing ss_cold_bcs it gives
a stage-1 output common-mode error of 11.23 mV at +0.45 V and 12.23 mV at
+0.5 V on the present design, against the 10 mV of ``cm_error`` (section 6),
from ``signoff sim`` of ``loop`` with 13 periods on the extracted core and a
throw-away configuration that adds the crossing as a corner. The 0.33 mV
above came from the -0.5 V transient of the same deck at ff_low_hot with 12
periods, run directly in ngspice on the netlists that ``signoff sim`` wrote.
