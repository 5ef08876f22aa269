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
