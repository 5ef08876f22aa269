=====================================
Clocking and switch drive: failures
=====================================

The entries below record the faults met while designing ``clockgen`` and
``bootstrap``, each with its cause and the fix now in the schematic.
The decks named here were block runs made while the cell was designed;
they are not kept in the repository, and their figures are schematic.

1. Bootstrap
============

1.1 Charge-sharing loss of 14%
------------------------------

With a 340 fF boot capacitor the switch gate reached only 86% of ``vdda``
above the input. The cell adds about 25 fF of its own to the gate node (the
protection device drain, the top-plate PMOS drain and the gates of the
bottom-plate and recharge devices), so the capacitor cannot be sized from the
external load alone. The capacitor was raised to 22 um by 22 um (730 fF) and
the top-plate PMOS narrowed to 2 um. The loss is now 6% to 8% with 25 fF of
load and 8% to 9% with 30 fF.

1.2 Bottom plate pulled below ground at turn-on
-----------------------------------------------

The bottom-plate pull-down was driven by ``ph_b`` and let go before the top
plate had charged the gate. The floating capacitor then followed the gate
charge downwards and the bottom plate fell to -0.44 V, which put 1.70 V across
the gates of the two devices on node ``x`` at ff and 1.26 V. The pull-down is
now released by a slow inverter of its own on ``ph``, so the bottom plate is
held until the gate is up. The worst gate-to-channel voltage is now 1.56 V. The
same inverter turns the pull-down on only after the gate has fallen, so the
input is no longer loaded while the switch opens.

1.3 Clock coupling into the slow inverter
-----------------------------------------

The first slow inverter used a 2 um long NMOS switched by ``ph``. Its gate
capacitance coupled the falling ``ph`` edge into the weakly held node and drove
it to about -1 V, which gave 1.87 V gate to channel on the bottom-plate
pull-down. The long device now has its gate on ``vdda`` and only limits the
current, in series with a minimum switch on ``ph``.

2. Clock generator
==================

2.1 Wide non-overlap and lead
-----------------------------

The first cut gave 356 ps of non-overlap and 406 ps of early-phase lead at
tt, against about 200 ps each. The loop from one phase line through the core
NOR, the late NOR and three driver stages was slowed by small core gates and
a large fanout into the 250 fF drivers, and the lead chain had four long
inverters. The core NOR PMOS was widened to 12 um, the drivers were retapered,
and the lead and latch delays use two long inverters each.

2.2 Operating point lost at ss and -40 C
----------------------------------------

At ss and -40 C the direct Newton solve of some sizings, and of the testbench
with ``clockgen`` driving a ``bootstrap``, returned NaN on every node. Gmin
and source stepping then failed from that state, and the transient operating
point failed with "timestep too small". The same circuits converge at ss and
27 C, at tt and -40 C and at ff and -40 C. The final ``clockgen`` sizing
converges alone at every corner. A testbench that holds both cells must set
``.option noopiter``, so that the solve starts with gmin stepping. This
option leaves the results at tt and ff unchanged.

3. Amplifier reset
==================

3.1 Loop open at the start of hold
----------------------------------

The output short shared the sample-phase gate ``bs``. It opened when ``bs``
fell, while the feedback switches closed only when ``bh`` had risen, about
0.65 ns later at slow-hot (``settle_x.sp`` on the first cut). In that gap the summing nodes float and the
outputs flew to about -0.6 V and back, so each hold started from a step
near 1 V. The shorts of the outputs and of the first-stage outputs now sit
on their own boosted reset gate ``br``, driven from the new clock phases
``ph1r`` and ``ph2r``. A reset phase is the other phase delayed by two
0.6 um long inverters and its drivers, and inverted. At slow-hot ``bh``
starts to rise at 288.6 ns and is at its full level at 289.0 ns, and ``br``
starts to fall at 289.1 ns (``settle_y.sp``). The hold step is 0.48 V at
the four corners (``settle`` bench).
