=====================================
First-stage MDAC core: layout
=====================================

``mdac1_core`` is drawn by one Magic script, ``layout/mdac1_core.tcl``, with
the PDK's own device generators for every transistor, MIM capacitor and
rppd resistor. The core measures 222.7 um by 142.4 um (31,712 um2). It
holds the flip-around array, its sampling, feedback and DAC switches, the
five bootstrapped gate drives, the four comparator sampling networks,
``ota1``, ``cmfb1`` and the output short. ``make layout`` writes
``build/layout/mdac1_core.gds`` and the LVS schematic
``build/lvs/mdac1_core.spice``, which is ``spice/mdac1_core.spice`` followed
by the netlists of the leaves that it instantiates.

.. image:: mdac1_layout.png

1. Floorplan
============

The core is built around one horizontal band centred on the capacitor row.
The switches of every unit sit straight above it, and the summing nodes and
comparator latch nodes run below it. The bootstraps stand over the band and
the amplifier under it, so the boosted gate lines and the summing nodes
each travel one way only.

The regions of the core, from top to bottom, are listed below (y from the
centre of the capacitor row).

.. list-table::
   :header-rows: 1

   * - region
     - y (um)
     - contents
   * - bootstraps
     - 36.2 to 81.6
     - ``xbootp``, ``xboots``, ``xbooth``, ``xbootr``, ``xbootn``, 24 um apart
   * - channel D
     - 26.6 to 35.6
     - phases, ``vcm``, inputs and the boosted gate lines
   * - PMOS row
     - 23.5 to 25.5
     - DAC switches to ``vrefp``, flip switches of the networks
   * - channel B
     - 18.6 to 21.6
     - ``vss``, ``gp``, ``vdda``, ``gn``, ``vrefp``, ``bh``
   * - NMOS row
     - 15.5 to 17.5
     - sampling, feedback and ``vrefn`` DAC switches, network input switches
   * - channel A
     - 7.6 to 13.6
     - top plates, ``outp`` and ``outn`` between ``vss`` lines, ``vrefn``, ``inp``, ``inn``
   * - capacitor row
     - -4.7 to 4.7
     - ten 100 fF units and the four networks' Ca and Cb
   * - channels E and F
     - -7.0 to -17.2
     - ``sump``, ``sumn``, ``vcmx``, latch nodes, bottom-plate switches on ``pse``
   * - channel G
     - -18.1 to -22.9
     - lines from the band to the amplifier section
   * - amplifier section
     - -58.7 to -23.7
     - ``ota1`` (centred under the array), ``cmfb1`` and ``xshort`` at the left
   * - channel H
     - -59.5 to -60.7
     - ``cmfb`` and ``br`` with a ``vss`` line between them

Vertical links between the channels run in two spines of Metal4 beside the
array. The hi networks stand left of the array and the lo networks right of
it, so that each comparator's two networks touch and share their lines.

2. Capacitor array
==================

The ten units are 8.11 um square ``cap_cmim`` devices at a 10.3 um pitch, in
the order given below, with a dummy at each end. Each half of Cf and of Cs
has its centroid in the middle of the row, so a linear gradient along the
row cancels.

.. list-table::
   :header-rows: 1

   * - column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - unit
     - dummy
     - Cf, p
     - Cf, n
     - Csa, p
     - Csa, n
     - Csb, n
     - Csb, p
     - Cf, n
     - Cf, p
     - dummy

The top plates leave upward on TopMetal1 to a TopVia1 1.2 um clear of the
Metal5 bottom plate, and the bottom plates leave downward on a Metal5 tab.
Both plates of each dummy go to ``vss``, so LVS drops the dummies as
shorted. A ``vss`` line runs over ``sump`` so that both summing lines see
the same neighbours.

3. Switches and comparator networks
===================================

Every switch keeps its schematic size. A switch of two fingers that serves
a pair of units (``xsfp``, ``xsfn``, ``xfbp``, ``xfbn``) is drawn as one 2 um
finger over each of its two units, and LVS merges the parallel halves. The
bottom-plate switches ``xbpp`` and ``xbpn`` stand under the middle of the
array, in the same flipped row as the bottom-plate switches of the four
networks, and all six hang on one ``pse`` line. The sampling switches of the
networks sit in the NMOS row of the array on the same ``gp`` and ``gn``
lines as the MDAC's own.

Each network is a leaf with a p half and an n half 12.8 um apart. Ca sits
in the middle of each half with a Cb on either side. Its bottom plates rise
to the switches and its top plates, joined on TopMetal1, come down to the
bottom-plate switch. Each latch line runs between two quiet lines.

4. Amplifier and common-mode feedback
=====================================

``ota1`` is mirror-symmetric about its centre. Its PMOS row is upright and
its NMOS row flipped, so the drains of both rows meet in one channel. The
input pair is one diffusion of 20 fingers of 2.5 um in the order ABBA five
times, so both devices have their centroid at the centre of the pair. It
stands between two dummy transistors of the same finger, whose terminals
all go to ``tail``. The summing nodes
drop straight onto the pair's two gate lines. Each 88 um output load is
drawn as two halves with a well tie between them. The Miller capacitors
and nulling resistors stand at the two ends of the amplifier.

``cmfb1`` has its nine switches in one row, the middle one being the dummy
on ``cmfb``. The two Ca stand over them with their bottom plates bridged
on Metal5, and the two 12.6 um Cs stand on top, their plates coming down
beside the Ca row.

5. Wiring
=========

The layers are used as given below.

.. list-table::
   :header-rows: 1

   * - layer
     - use
   * - Metal1
     - inside devices and taps
   * - Metal2
     - finger straps of each device
   * - Metal3
     - terminal bars of each device and every horizontal line
   * - Metal4
     - vertical jumpers, links and port stubs
   * - Metal5
     - capacitor bottom plates, TopVia1 landings, short jogs
   * - TopMetal1
     - capacitor top plates and their tabs

Lines that switch or carry a signal are kept off the lines that they
could disturb. ``outp`` and ``outn`` run with a ``vss`` line on either side
of each in channel A and at the top of channel G, away from ``inp``,
``vrefn`` and ``br``. ``sump`` and ``sumn`` are separated by a ``vss``
line, ``gp`` and ``gn`` each run between ``vdda`` and a quiet line, and each
latch line runs between two quiet lines. The ``cmfb`` line to the
amplifier has ``vss`` on both sides.

Names of the inner nets in the extracted netlist come from the LVS match.
The four networks are alike, so their sampled plates are labelled in the
top cell (``xcnh1_platep`` and so on).

6. Checks and results
=====================

``signoff/mdac1.toml`` is the configuration of kind ``analog`` for the drawn
core. It adds DRC in the PDK's KLayout deck, LVS against the schematic and
extraction of capacitance only. Its one row is the residue settling of the
extracted core with stage 2 as load (``settle`` bench), at the three
corners of the locked limits.

The results of the checks are listed below. Extraction is capacitance
only, and every figure comes from the extracted layout.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC (PDK KLayout deck)
     - no violation
   * - LVS
     - match (177 NMOS, 130 PMOS, 45 MIM, 2 rppd in the layout, dummies included)
   * - extraction
     - 1,945 fF of wiring capacitance in all

The wiring capacitance of the nodes that matter most, to every other net,
is given below.

.. list-table::
   :header-rows: 1

   * - node
     - fF
   * - ``sump``, ``sumn``
     - 52.6, 51.8
   * - ``cfp``, ``cfn``
     - 29.2, 35.2
   * - ``gp``, ``gn``
     - 92.1, 92.7
   * - ``bs``, ``bh``, ``br``
     - 57.7, 82.3, 61.2
   * - ``outp``, ``outn``
     - 77.9, 80.8
   * - ``cmfb``
     - 54.9
   * - ``hilatp``, ``hilatn``, ``lolatp``, ``lolatn``
     - 23.6 to 23.7
   * - ``otap``, ``otan``
     - 38.8, 38.7

The gate lines load each bootstrap capacitor (726 fF) with about
100 fF, and in the ``settle`` runs the boosted step of ``gp`` and ``bh`` is
about 83% of the supply.

The residue settling of the extracted core is given below, from the
``settle`` runs of ``signoff run signoff/mdac1.toml`` in one run of
``.ci/run`` on commit 9c3d415. The residue is read at the end of the
counted hold and again late in a stretched hold.

.. list-table::
   :header-rows: 1

   * - corner
     - error (mV)
     - limit (mV)
   * - tt, 1.2 V, 27 C
     - 0.046
     - 3.906
   * - ss, 1.14 V, -40 C
     - 0.175
     - 3.906
   * - ff, 1.26 V, 85 C
     - 0.040
     - 3.906

The slow-hot corner (ss, 1.14 V, 85 C) is not in this configuration's
limits. The converter's configuration runs it on the extracted core and
gives 0.290 mV.

7. Planted fault
================

``tests/faults/layout_dummy_on_sump.patch`` sends the bottom-plate drops of
the two dummies to the ``sump`` line instead of ``vss``. Both dummies then
hang on the summing node, and LVS refuses the layout (a run of the
``faults`` check caught it as one MIM too many on ``sump``).
