=============================
Layout failures
=============================

This file records the failures met while drawing ``mdac1_core``, with the
cause and the fix of each. Checks named here are Magic's own DRC while
drawing, or the DRC, LVS and extraction of ``signoff`` on a leaf or on the
whole core.

1. Device generators
====================

1.1 Small MIM plates without a via
----------------------------------

The generator drew the 1.39 um Cb plates of ``compnet`` with no TopVia1,
because its via array needs a wider plate, and Magic's DRC reported the MIM
contact width. One TopVia1 is now painted into each small plate's cell at
the 0.36 um MIM enclosure.

1.2 Vias of narrow transistors
------------------------------

With the generator's own source, drain and gate vias, a 0.3 um device broke
the Metal2 spacing and minimum-area rules, and a guard ring with the
bottom gate contact left off sat too close to the gate. Transistors are now
generated without vias or guard rings, and each gets its own straps: a
wide gate pad and Metal2 strips down to Metal3 bars. Taps are drawn per
row.

1.3 Resistors without EXTBlock
------------------------------

The first LVS of ``ota1`` found no rppd in the layout and left ``xp``,
``xn``, ``zp`` and ``zn`` unmatched, because Magic writes no EXTBlock over
the resistor. ``layout/add_extblock.py`` now adds it over every rppd cell
of the GDS after Magic writes the file.

2. Design rules
===============

2.1 Latch-up distance of the output loads
-----------------------------------------

One 88 um load of 22 fingers was 31 um wide, and its middle lay 20.7 um
from the nearest well tie, over the 20 um of LU.a. Each load is now two
halves of 11 fingers with a well tie between them.

2.2 Via next to a MIM
---------------------

A Via4 on the bootstrap capacitor's bottom plate, 0.3 um outside the MIM,
broke Magic's MIM.i rule. It now sits on a Metal5 tab 1.45 um from the
MIM.

3. Extraction
=============

3.1 Coupled summing and gate lines
----------------------------------

In the first extraction ``sump`` and ``sumn`` ran on neighbouring Metal3
lines across the array and were coupled by 21 fF, and ``gp`` and ``gn`` by
33 fF. A ``vss`` line now separates the summing lines, ``vdda`` lies between
``gp`` and ``gn``, and both couplings are below 0.4 fF.

3.2 Unequal latch lines
-----------------------

``hilatp`` and ``lolatp`` carried 23.2 fF of wiring against 17.1 fF on
``hilatn`` and ``lolatn``, because only the p line had a neighbour on each
side. The difference sits on a node of about 56 fF and unbalances the
comparator's two capacitive dividers. Both latch lines now run between two
quiet lines and carry 23.6 fF each.

3.3 Reset edges on the common-mode control line
-----------------------------------------------

The ``cmfb`` line from ``cmfb1`` to the amplifier ran 80 um beside the
``br`` line, with 12 fF between them. At ss, 1.14 V, -40 C the ``settle``
run of the extracted core read 33.5 mV of error against 3.906 mV: every
reset edge kicked ``cmfb``, and the output common mode stood at 0.72 to
0.76 V through each hold. The same netlist with that one capacitor
removed read 0.14 mV. A ``vss`` line now runs between ``cmfb`` and ``br``
(0.1 fF left), and the run reads 0.17 mV.

3.4 Output lines beside the input and reference
-----------------------------------------------

In the same extraction ``outn`` lay beside ``inp`` (14 fF), ``outp`` beside
``vrefn`` (14 fF) and ``br`` (14 fF), so the two outputs saw different
neighbours. The outputs now run side by side between ``vss`` lines in the
array and at the top of the lines under it, and each of those couplings
is below 0.7 fF.

3.5 Inner names of the networks
-------------------------------

The four comparator networks are alike, so LVS could not map their inner
nets and named them by position, and a probe of ``xcnh1.platep`` found no
node. The sampled plates of each network are now labelled in the top cell.

4. Ports
========

4.1 Ports with no device
------------------------

``cmfb1`` has a ``vdda`` port and ``ota1`` a ``vbpcas`` port that no device
uses, and LVS refused a port with no label on a drawn shape. ``cmfb1`` now
carries a ``vdda`` line and ``ota1`` a labelled ``vbpcas`` pad.
