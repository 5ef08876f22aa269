.. ==========================================================
.. datasheet.rst
.. Datasheet of the pipelined converter
.. ==========================================================

===================================================
acastage: 8-bit 40 MS/s pipelined ADC, IHP SG13G2
===================================================

1. Description
==============

acastage is an 8-bit, 40 MS/s pipelined analog-to-digital converter for the
baseband receive path of a radio chip on IHP SG13G2, at 1.2 V. Full scale is
1 V peak-to-peak differential around 0.6 V, driven from a 50 ohm source. The
input is sampled directly on the first-stage MDAC, with no front-end
sample-and-hold amplifier, and the first-stage comparators sample through
copies of the MDAC's switches on the same bootstrapped gates and early-phase
line. Six 1.5-bit stages and a 2-bit flash give 15 raw digits, which
``adc_correct`` aligns and adds into an 8-bit code.

Each MDAC is a flip-around ``cap_cmim`` array around a two-stage Miller OTA
with switched-capacitor common-mode feedback. Every switch on a mid-rail node
is an NMOS on a bootstrapped gate. Stages 2 to 6 are scaled to half of stage
1. The comparators are StrongARM latches with capacitively sampled thresholds
at a quarter of the reference. The bias is a cascoded mirror from a 10 uA
bench current, and the CMFB references come from replica half-amplifiers. The
first-stage core is laid out, and every converter figure below is taken with
its extracted netlist. Offsets and gain errors are untrimmed.

2. Block diagram
================

The signal path and the blocks that serve it are shown below.

.. code-block:: text

    inp,inn -50R-+-[stage 1: mdac1_core (drawn) + 2 strongarm + decode]-[stage 2]- ... -[stage 6]-[flash]
                 |    (comparator networks on the MDAC's bootstrapped gates)
    clk -[clockgen: ph1, ph2, early phases, reset phases, lat1, lat2, clkd]--> every stage
    ibias -[bias: cascoded mirrors, vcmx, replica CMFB references]--> every OTA and comparator
    15 raw digits -[adc_correct (SystemVerilog): alignment, redundant-digit addition]--> code[7:0]

Odd stages and the flash sample while ``clk`` is high and even stages while
it is low. While a stage samples, the outputs of its OTA and of the OTA's
first stage are shorted, and the short opens only after the hold's feedback
switches have closed, so every hold starts from zero.

3. Pins
=======

The pins of the converter core ``adc_core`` and of ``adc_correct`` are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Pin
     - Level
     - Function
   * - ``inp``, ``inn``
     - 0.6 V common mode, 0.25 V peak each side at full scale
     - analog input
   * - ``clk``
     - 40 MHz, 50% duty, 0 / ``vddd``
     - sampling clock
   * - ``vrefp``, ``vrefn``
     - 0.85 V, 0.35 V
     - references, 5 pF on chip between them
   * - ``vcm``
     - 0.6 V
     - output common mode, 2 pF on chip
   * - ``ibias``
     - 10 uA into the pin
     - bias current
   * - ``vdda``, ``vddd``
     - 1.2 V (1.14 to 1.26 V)
     - analog and digital supplies
   * - ``d0`` to ``d14``
     - 0 / ``vddd``
     - raw digits, held until the next decision
   * - ``clkd``
     - 0 / ``vddd``
     - buffered clock, the ``clk`` of ``adc_correct``
   * - ``rst_n``
     - 0 / ``vddd``
     - asynchronous reset of ``adc_correct``, active low
   * - ``code[7:0]``, ``valid``
     - 0 / ``vddd``
     - corrected code, and high while it holds a sample taken after reset

Stage s gives ``d(2s-2)`` (input above -Vref/4) and ``d(2s-1)`` (above
+Vref/4). The flash gives ``d12``, ``d13`` and ``d14`` (above -Vref/2, 0 and
+Vref/2). Vref is 0.5 V.

4. Electrical characteristics
=============================

4.1 Conditions
--------------

Every row is judged at the corners of the following table. The slow-hot
condition is the slow corner taken at 85 C, where the bias current is fixed
and mobility is lowest.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow-cold
     - ss
     - 1.14 V
     - -40 C
     - wcs resistors, capacitors and bipolars
   * - fast-hot
     - ff
     - 1.26 V
     - 85 C
     - bcs
   * - fast-low-hot
     - ff
     - 1.14 V
     - 85 C
     - wcs
   * - slow-hot
     - ss
     - 1.14 V
     - 85 C
     - wcs

4.2 Characteristics
-------------------

The table below gives every row of the specification and every own row of
the project, with its limit and its figure at each corner where it is
judged. The mismatch column gives the range over five fixed-seed mismatch
samples at tt. The source column says whether the figure comes from the
transistors with the extracted first stage, from the schematic, from the
model, from RTL simulation or from the routed logic. The figures come from
the ``signoff run`` of each configuration in one run of ``.ci/run`` on a
clean clone of commit 43019f5 (the CI run below). The table is generated by
``scripts/datasheet_table.py`` from the values that run left
(``make datasheet``).

.. include:: characteristics.rst

Every row is met at every corner where it is judged except the stage-1
loop gain at fast-low-hot. It is taken at the worst of zero residue, the
+0.45 V peak residue of the code sine and the +-0.5 V residue of a
full-scale input. At the full-scale residue it fails at fast-low-hot with
49.52 dB against 50 dB (51.71 dB at +0.45 V), and it stands in
``signoff/pending``. ``signoff/mdac1.toml`` ended in SIGNOFF PASS. The met
rows with the least margin are the stage-1 residue offset over the mismatch
samples (6.94 mV against 7.8 mV), the hold step at slow-cold (0.493 V
against 0.5 V) and the loop gain at slow-hot (51.80 dB). The model's SNDR
clears 46 dB by 2.4 to 2.9 dB, and
the model agrees with the transistors on the 32-sample SNDR within 0.98 dB
at every corner.

4.3 Aperture delay
------------------

The aperture delay is the time from the falling edge of ``clk`` at the pin,
at half of its high level, to the instant at which the source had the value
that the first-stage MDAC holds. The figures hold with ``clk`` driven
through 50 ohm by a 100 ps edge, and a faster edge at the pin gives a
shorter delay. It is fitted with a free gain and offset
from the MDAC's held charge at the end of each hold of the 32-sample record
of ``front`` (Sampled values of the first stage, section 5). It has no
limit, and the own row ``aperture_delay`` records it at every corner (table
of 4.2). The CI run above gave 40.8 ps at tt, 22.5 ps at slow-cold,
22.0 ps at fast-hot and -16.5 ps at fast-low-hot, on the extracted first
stage. At fast-low-hot the bottom-plate switch opens 351 ps after the
``clk`` edge, and the input network lags the source by more than that.

5. Typical performance
======================

Each plot below is made by ``scripts/plot_datasheet.py`` (transistor runs) or
``scripts/plot_model.py`` (model) from the run that its caption names.

5.1 Code test
-------------

The 32-sample code test of the whole converter at tt, with the extracted
first stage, against an ideal 8-bit quantizer of the source sine (``code``
at tt of the CI run).

.. image:: code_tt.png

5.2 Long-record spectrum
------------------------

The spectrum of a 4096-sample record at 18.74 MHz (bin 1919, the odd bin nearest 18.75 MHz), -0.5 dBFS, from the model with noise, with block
parameters from the ``model`` run at tt of the CI run.

.. image:: model_spectrum.png

5.3 SNDR and SFDR against input frequency and amplitude
-------------------------------------------------------

SNDR and SFDR of the model with noise against the input frequency at
-0.5 dBFS, and against the input amplitude at 18.75 MHz, with the same
parameters.

.. image:: model_frequency.png

.. image:: model_amplitude.png

5.4 First-stage loop gain
-------------------------

The first-stage loop gain in hold at the +0.5 V residue of a full-scale
input, the lowest of the bench's points, with stage 2 as load, on the
extracted core (``loop`` at tt of the CI run).

.. image:: loop_tt.png

5.5 First-residue settling
--------------------------

The first residue at the start of the stretched hold of ``settle``, with the
error against its settled value below (``settle`` at tt of the CI run). The
grey line marks the end of a normal hold, where the figure is read, and the
dashed lines the 3.906 mV limit. The step just after it starts with the
source's next edge, while the stage still holds, and every such step in the
stretched hold dies out within 8 ns. The settled value is read at 385 ns,
with the source at the same level as during the hold, and the waveform moves
by less than 0.001 mV from 384 to 386 ns.

.. image:: settle_tt.png

5.6 Layout of the first-stage core
----------------------------------

``mdac1_core``, 222.7 um by 142.4 um, from the GDS that ``make layout``
writes (``layout/plot_layout.py``).

.. image:: mdac1_layout.png

6. Timing
=========

The clock phases and the digit timing are listed in the following table.
Odd stages are stages 1, 3 and 5.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Timing
   * - odd stages and flash sample
     - while ``clk`` is high (phase 1), the early phase opening first
   * - odd stages hold, even stages sample
     - while ``clk`` is low (phase 2)
   * - non-overlap and early-phase lead
     - each drawn for about 0.2 ns at tt (``doc/failures_clocking.rst``,
       note 2.1)
   * - stage-1 comparators fire
     - 0.66 ns after ``ph2`` rises at slow-cold, on ``lat1``
   * - raw digits change
     - about 1.6 to 1.7 ns after their deciding edge, then held
   * - ``adc_correct`` registers
     - odd stages and flash on the rising edge of ``clkd``, even stages on
       its falling edge
   * - latency
     - the code of the sample taken at a falling edge of ``clk`` is read
       five periods later
   * - ``valid``
     - high from the sixth rising edge after the release of ``rst_n``

The routed ``adc_correct`` meets its constraints at the slow and fast
Liberty corners with a 5% derate: the worst setup slack is 7.423 ns, the worst hold slack
0.212 ns, and routing leaves no DRC or antenna violation (``flow`` of the CI
run). The
constraints are given in ``doc/flow.rst``.

7. Power by block
=================

The shares of the power at tt below were taken on the schematic from a
350 ns run of the converter with a current probe in each block's supply,
averaged from 250 to 350 ns, as recorded in ``doc/amplifiers.rst``, section
5. That run came before the output short was widened and the latch clock
delayed, and its total of 3.37 mW is that of the schematic ``code`` run of
its time. It was not repeated on the present circuit.
The whole converter with the extracted first stage takes 3.44 mW at tt
(``code`` of the CI run).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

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

8. Verification
===============

Every bench is run by ``signoff``, the project's sign-off command, which
supplies the models, corners, seeds and netlists and judges each figure
against its limit. Only a last line of ``SIGNOFF PASS`` is signed off. The
benches are listed in the following table with the wall time of each of their
runs in the CI run. Up to ten runs shared eight cores there, so each time
bounds the CPU time of its run from above. Every ngspice run uses one thread.

.. list-table::
   :header-rows: 1
   :widths: 12 40 26 22

   * - Bench
     - Circuit and figures
     - Runs in CI
     - Seconds per run
   * - ``code``
     - whole converter and logic, 1140 ns: code error, 32-sample SNDR, power
     - tt, slow-cold, fast-hot, slow-hot
     - 775 to 880
   * - ``code60``
     - as ``code`` at 60 MS/s
     - tt
     - 843
   * - ``front``
     - stage 1 with stage 2: sampled values, residue offset, aperture delay
     - three corners and five samples
     - 247 to 325
   * - ``settle``
     - stage 1 with stage 2, stretched hold: settling, hold step
     - four corners
     - 85 to 121
   * - ``loop``
     - stage 1 frozen in hold at zero, +0.45 V and +-0.5 V of residue,
       loop probes
     - four corners and slow-hot
     - 776 to 909, in the CI run on commit 43019f5
   * - ``loop2``
     - stages 2 and 6 in hold, loop probes
     - three corners
     - 149 to 160
   * - ``startup``
     - stages 1 and 2 from a supply ramp
     - four corners
     - 352 to 371
   * - ``replica``
     - the two replica loops of ``bias``, opened at their feedback gates
     - three corners
     - 1 to 2
   * - ``model``
     - block runs at the corner, then the model
     - four corners and five samples
     - 127 to 152
   * - ``logic``
     - ``adc_correct`` in Icarus against ``model.correction``
     - once
     - 1
   * - ``flow``
     - stock OpenROAD flow on ``adc_correct``, two threads
     - once
     - 50

The CI run (``.ci/run`` on a clean clone of commit cf9777c, with an empty
``HOME``) took 2702 s, and the CPU time of its children was 296.7 minutes
against the 3.5-hour aim. The spec check of ``signoff/adc.toml`` took
2008 s and its fault check 516 s, and the whole of ``signoff/mdac1.toml``
about 2 minutes. ``signoff/adc.toml`` ended in SIGNOFF FAIL only because
``signoff/pending`` still listed the loop-gain row that the run met, and
the list was corrected after it. The same CI on commit 9657fd7, with the
corrected list, ended in SIGNOFF PASS for both configurations, in 2804 s
and 309.6 CPU-minutes. The CI run on commit 43019f5, whose figures fill
section 4, took 4482 s and 488.3 CPU-minutes, with the unchanged ``code``,
``front`` and ``model`` decks 1.4 to 2 times as long a run as in the
earlier runs, and ended in SIGNOFF OPEN for ``signoff/adc.toml`` with the
full-scale loop gain pending and SIGNOFF PASS for ``signoff/mdac1.toml``.
The run times per bench are in the README, section 3.

Each planted fault is a patch that ``signoff run`` applies to a copy of the
project. All four were caught in the CI run, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - ``ota2_nulling_resistor``
     - both nulling resistors of ``ota2`` drawn 1.4 um long instead of 14 um
     - ``phase_margin_stage2``, 51.65 deg at fast-hot
   * - ``flash_threshold_wiring``
     - the +Vref/2 network of the flash given the Cb switch gates of the
       middle network
     - ``sndr``, 43.16 to 43.25 dB
   * - ``logic_stage3_alignment``
     - stage 3 of ``adc_correct`` given one delay register instead of two
     - ``logic_failures``, 20608
   * - ``dummy_on_sump``
     - the two array dummies of ``mdac1_core`` tied to ``sump``
     - LVS of ``mdac1_core``

Longer sweeps run outside CI and are recorded with their results: the code
test over ten mismatch seeds (``doc/mismatch.rst``) and the block benches at
the corner crossings (``doc/crossings.rst``). The model converts a
65536-sample record in 0.05 to 0.09 s of CPU time (five repeats with the tt
parameters of the CI run), a benchmark figure that no test times.

9. Design review
================

The plan was reviewed before design work, the first cut after it landed, and
the signed-off converter and the plan's later sections after that. Each finding, its fix and the run that covers it are given
in ``doc/design_review.rst``. The findings are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 40

   * - Id
     - Severity
     - Finding
     - Covered by
   * - DR-1
     - serious
     - flash decided on a stale stage-6 residue
     - ``code``; ``adc_correct`` alignment, ``logic``
   * - DR-2
     - serious
     - mid-rail switches barely conduct at slow-cold
     - every mid-rail switch bootstrapped; ``loop``, ``settle`` at every corner
   * - DR-3
     - serious
     - input levels twice full scale
     - 0.236 V peak each side in ``code`` and ``front``
   * - DR-4
     - serious
     - OTA1 offset budget out of reach
     - ``front`` residue offset over mismatch samples; 10-seed ``code``
   * - DR-5
     - serious
     - OTA open loop while sampling
     - output short; ``settle`` hold step
   * - DR-6
     - serious
     - speed budget set at slow-cold only
     - the ``*_slow_hot`` rows
   * - DR-7
     - serious
     - no slewing line in the hold budget
     - ``settle`` at every corner
   * - DR-8
     - serious
     - noise and distortion budget not divided
     - ``model`` rows ``sndr``, ``sndr_slow_hot``, ``sndr_mismatch``
   * - DR-9
     - serious
     - CI did not fit
     - run times of section 8
   * - DR-10
     - minor
     - scaling of later stages unclear
     - ``stage.spice`` at half of stage 1
   * - DR-11
     - minor
     - noise budget at 27 C only
     - ``model`` at slow-hot with noise at 85 C
   * - DR-12
     - serious
     - an unbounded delay fit passes an inverted or late converter
     - fixed latency and polarity, tests of the code measurement
   * - DR-13
     - serious
     - no row sees amplifier offset
     - ``residue_offset_mismatch``; 10-seed ``code`` run
   * - DR-14
     - serious
     - a NAND SR latch loses the digits at reset
     - NOR latch, digit timing in ``logic`` and ``flow``
   * - DR-15
     - serious
     - ``.ic`` lines did nothing, every bench powered up inside its window
     - in-deck settled check in every bench
   * - DR-16
     - serious
     - sampled values read inside a clock edge
     - ``front`` compares held charge
   * - DR-17
     - serious
     - output short left the first-stage outputs driving
     - ``settle`` hold step
   * - DR-18
     - serious
     - loop gain taken at zero residue only
     - ``loop`` at the peak residue
   * - DR-19
     - serious
     - StrongARM offset over its allotment
     - comparator block mismatch runs
   * - DR-20
     - minor
     - leaves drawn as label grids
     - every leaf redrawn, netlists compared
   * - DR-21
     - serious
     - loop gain under 50 dB at a legal corner crossing
     - the fourth corner ``ff_low_hot``; ``loop`` at the crossings
   * - DR-22
     - serious
     - CI over its CPU time on 2 cores
     - CPU time printed by ``.ci/run``, against 3.5 hours
   * - DR-23
     - minor
     - README opened without the block diagram
     - the README opening
   * - DR-24
     - minor
     - aperture delay fitted to quantized codes
     - ``front.aperture_ps`` and its tests
   * - DR-25
     - serious
     - counted window at the edge of start-up at slow-hot
     - in-deck settled check; ``code`` at slow-hot on another input
   * - DR-30
     - serious
     - no model-agreement pair at the fourth corner
     - own pairs and goals at ``ff_low_hot`` and slow-hot
   * - DR-31
     - serious
     - loop gain not probed at the full-scale residue
     - ``loop`` at +-0.5 V of residue at every corner
