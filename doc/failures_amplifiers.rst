=============================
Amplifier design failures
=============================

This file records the failures met while designing ``ota1``, ``ota2``,
``cmfb1``, ``cmfb2`` and ``bias``, with the cause and the fix of each. Figures
are schematic simulations, and each names the deck that produced it.
The decks named here were block runs made while the cell was designed;
they are not kept in the repository, and their figures are schematic.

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
the pair drains, which leaves about 0.5%. The remaining memory is listed as
an open item.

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
