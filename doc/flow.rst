=====================================
Correction logic: stock flow
=====================================

``adc_correct`` is taken from its SystemVerilog source to a routed layout by
the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform, found under
``$FLOW_HOME``. The ``flow`` bench runs ``flow/run_flow.py``, which calls the
flow's make with ``flow/config.mk`` and a work folder in the bench's own run
folder. The routed block is then read once more in OpenROAD by
``flow/report.tcl``, at the slow and fast Liberty corners with the extracted
parasitics and the derates of the constraints. The script prints the worst
setup and hold slack over both corners and the sum of routing DRC errors and
antenna violations.

The script exits with an error when a flow step fails, when a report is
missing or cannot be read, when the constraint check finds an unconstrained
endpoint or an unclocked register, or when a slack is the 1e30 that OpenSTA
gives a check with no timed path.

1. Constraints
==============

The clock pin ``clk`` is ``clkd`` of the converter core. A digit changes
about 1.7 ns after its deciding edge and holds until the next decision of its
stage. Odd stages and the flash decide at the falling edge of ``clk`` and are
registered at the next rising edge, and even stages decide at the rising edge
and are registered at the falling edge. Every input path therefore has half a
period. The late input bound of 5 ns leaves room for slower latches at the
slow corner, and the early bound of zero takes no credit for the latch delay
in the hold check.

The constraints in ``flow/constraint.sdc`` are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - constraint
     - value
     - ports or reason
   * - clock period
     - 25 ns
     - ``clk``, 40 MHz
   * - clock uncertainty
     - 0.1 ns
     - setup and hold
   * - derate
     - 0.95 early, 1.05 late
     - every cell and net delay, clock and data paths
   * - input delay from the falling edge
     - 0 to 5.0 ns
     - ``digits[1:0]``, ``digits[5:4]``, ``digits[9:8]``, ``digits[14:12]``
   * - input delay from the rising edge
     - 0 to 5.0 ns
     - ``digits[3:2]``, ``digits[7:6]``, ``digits[11:10]``
   * - input drive
     - ``sg13g2_buf_1``, ``sg13g2_buf_4`` on ``clk``
     - digits and ``rst_n``
   * - reset
     - 10 ns maximum delay, no hold check
     - ``rst_n`` is asynchronous and has no input delay
   * - output delay
     - 0 to 12.5 ns
     - ``code[7:0]``, ``valid``
   * - output load
     - 10 fF
     - ``code[7:0]``, ``valid``

The output budget leaves half the period to the wiring and setup of the
logic that takes ``code`` and ``valid`` on the same clock, and assumes no
hold time there. The release of ``rst_n`` is not timed against ``clk``.

2. Flow settings
================

The settings of ``flow/config.mk`` that differ from the platform's defaults
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - setting
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - SystemVerilog source with unpacked arrays
   * - ``CORNERS``
     - ``slow fast``
     - repair at both corners, 1.08 V 125 C and 1.32 V -40 C Liberty
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.1 ns, 0.2 ns
     - headroom for the routed parasitics
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30%, 0.60
     - room for hold buffers
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty fanout limit of 8 on the clock tree
   * - ``MAKE_TRACKS``
     - 0.48 um by 0.42 um on Metal1 to Metal5
     - tracks on the cells' pin grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - shorter detailed routing
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decap cells in the fill
   * - ``NUM_CORES``
     - 2
     - shared machine

3. Results
==========

The figures below come from one run of
``signoff sim signoff/adc.toml flow --corner tt`` on commit ba615b0. The
block holds 51 registers in 203 cells (4,224 um2) on a die of 135.8 um by
135.8 um. The bench took 54.8 s of wall time, and its flow and report steps
took 65.3 s of CPU time on two threads.

The slack of the routed block at each corner is listed in the following
table.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
     - limit
   * - setup slack (ns)
     - 7.445
     - 7.423
     - at least 0
   * - hold slack (ns)
     - 0.659
     - 0.212
     - at least 0

The bench prints the worse corner of each, 7.423 ns of setup slack and
0.212 ns of hold slack. The detailed router left no DRC error and the
antenna check found no violating net, so ``violations`` is 0 against a limit
of 0.

The worst setup path at both corners runs from ``digits[2]`` into an
even-stage register clocked on the falling edge, so it is set by the 5 ns
input bound. The worst hold path runs from the ``code[0]`` register to its
port. The reset paths have 8.51 ns of slack against their 10 ns bound at the
slow corner. ``report_check_types`` found no slew, capacitance or fanout
violation.

4. Limitations
==============

One set of parasitics, extracted with the platform's OpenRCX rules, serves
both corners. The 5% net derate is the only spread of wire delay between
them.

The detailed router skips the LEF58 enclosure rules without a cut class on
``Cont``, ``Via1`` to ``Via4``, ``TopVia1`` and ``TopVia2`` (warning
DRT-0349). The platform's KLayout minimal deck was therefore run once, by
the flow's ``drc`` target, on the GDS of the run above. It reported 15
findings, one for each of the global density and 800 um window coverage
rules of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, which
the block meets only inside a filled chip. It reported no width, space or
enclosure finding. The bench does not run this deck.

5. Failure in CI
================

The first ``.ci/run`` with the flow bench (commit 8519ad8) gave no flow
figures. The script refused its work folder, because it refused any folder
inside the project, and ``signoff run`` puts the run folders under
``build/signoff``. Single ``signoff sim`` runs had used folders outside the
project, so the check had never met that case. The script now refuses only
a folder inside ``$FLOW_HOME`` or inside the project but outside ``build/``,
with a test for each case. The next CI run (commit cfa53b1) gave the figures
of section 3.
