==============================
acastage design review results
==============================

1. Scope
========

The architecture was reviewed before design work against the specification and
the locked limits, by reading and hand calculation. Every finding below was
fixed in the architecture before the first circuit was drawn. The last column
names the bench or test that covers the finding.

2. Findings
===========

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Flash ran with the even stages and decided on a stale stage-6 residue,
       3 LSB code errors and about 37 dB SNDR.
     - serious
     - The flash samples in phase 1 while stage 6 holds and decides as
       phase 2 starts; its digits are aligned with stages 1, 3 and 5.
     - ``code`` bench at tt; ``adc_correct`` alignment.
   * - DR-2
     - Feedback, short and CMFB switches at 0.6 V with a plain gate barely
       conduct at ss, 1.14 V, -40 C; the 10 kohm switch costs about 40
       degrees of phase margin.
     - serious
     - Every switch on a node between 0.35 and 0.85 V is an NMOS on a
       bootstrapped gate, fed from the signal or from ``vcm``.
     - ``loop`` and ``settle`` benches; the slow-cold corner runs are in CI.
   * - DR-3
     - Input drive of 0.5 V peak per side is +5.5 dBFS and overloads stage 1.
     - serious
     - 0.25 V peak per side at full scale, 0.236 V at -0.5 dBFS.
     - ``code``, ``code60`` and ``front`` sources.
   * - DR-4
     - An OTA1 offset budget of 0.5 LSB needs a pair too large for the
       feedback factor, and stages 2 to 6 were left out of the tally.
     - serious
     - OTA1 gets 1.0 LSB with a pair of about 10 um2, stages 2 to 6 get
       0.81 LSB, and the tally closes at 1.82 LSB.
     - ``front`` prints the residue offset over five mismatch samples; the
       10-seed code run gave 1 LSB on every seed (``doc/mismatch.rst``).
   * - DR-5
     - OTA1 open loop while sampling starts each hold from a 1.24 V step,
       which does not settle in the window.
     - serious
     - The OTA outputs are shorted while the stage samples.
     - ``settle`` bench (step from zero).
   * - DR-6
     - Speed was budgeted at slow and cold, where mobility is highest; at
       ss, 1.14 V, 85 C the residue settles to 8 mV.
     - serious
     - The amplifiers are sized at slow and hot too; ``*_slow_hot`` rows.
     - ``settle``, ``loop`` and ``code`` at ss, 1.14 V, 85 C in CI.
   * - DR-7
     - No slewing line in the hold budget; 2.5 ns of slewing overruns it.
     - serious
     - 320 MHz at slow and cold, 1 ns of slewing at 250 V/us, output
       branch of at least 160 uA per side.
     - ``settle`` bench.
   * - DR-8
     - The 1.23 mV rms left after quantization was never divided; the worst
       case gives 45.6 dB.
     - serious
     - Stage-1 gain error 0.56% and settling to 1/512 of Vref at slow and
       cold, 47.0 dB in the same case.
     - ``model`` bench, rows ``sndr``, ``sndr_slow_hot`` and
       ``sndr_mismatch``.
   * - DR-9
     - CI did not fit in time.
     - serious
     - ``code`` and ``code60`` hold 40 periods; faults aim at short benches;
       CPU time of every bench is recorded.
     - Run times in the datasheet, section 8.
   * - DR-10
     - Scaling text and table disagreed.
     - minor
     - Stages 2 to 6 are half of stage 1.
     - ``stage`` netlist (50 fF units).
   * - DR-11
     - Thermal-noise budget held only at 27 C.
     - minor
     - 0.44 mV rms at 85 C.
     - ``model`` bench at slow-hot, with its noise taken at 85 C.

3. Second review
================

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - An unbounded delay fit turns an inverted converter, or one with one
       period more latency, back into a passing code test.
     - serious
     - The latency (5 periods from the sampling edge to the read) and the
       polarity are fixed, and the delay is searched only within 1 ns of
       the sampling clock edge.
     - ``tests/test_adcmeas.py`` (inverted and late records fail).
   * - DR-13
     - No gating row sees amplifier offset, the largest share of the 2 LSB
       budget.
     - serious
     - ``front`` prints the stage-1 residue offset, and the own row
       ``residue_offset_mismatch`` holds it to 7.8 mV at the stage output
       (1 LSB at the input) over five mismatch samples. The 10-seed code
       run must meet 2 LSB before a release.
     - ``front`` mismatch runs in CI; the 10-seed code run is recorded in
       ``doc/mismatch.rst``.
   * - DR-14
     - A NAND SR latch behind a PMOS-input StrongARM loses the digits at
       reset, because both latch outputs reset low.
     - serious
     - ``strongarm`` has a NOR SR latch, which holds the digits through
       reset until the next decision. The digits change about 1.6 ns
       after their deciding clock edge; ``adc_correct`` takes odd stages
       on the rising and even stages on the falling edge of ``clkd``, in
       the middle of that window. The flow's input delays follow the same
       timing.
     - Comparator block runs; ``code``, ``logic`` and ``flow`` benches.

4. Review of the first cut
==========================

The landed first cut was reviewed by reading its netlists, benches and
measurement scripts, and the waveforms of one CI run and of short reruns with
more nodes saved. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The ``.ic`` lines had no effect, so every bench powered up from zero
       inside its counted window. At slow-hot the bias lines and common
       modes needed 300 to 500 ns, and both slow-hot misses (4 LSB code
       error, 4.31 mV settling) came from that start-up.
     - serious
     - The bias and the common-mode loops start fast by design. Every
       counted window starts only after an in-deck check that the bias
       lines, ``vcmx`` and every stage's output common mode have settled
       within 1 mV, and a run that has not settled prints no figure.
     - The settled check in every bench; ``startup`` at slow-hot.
   * - DR-16
     - ``front`` read the MDAC's and the comparators' values inside the
       rise of the hold phase, after the comparators' far plates had been
       kicked, so each comparator showed about 17 mV of artefact of fixed
       sign and a real error of that size would have read as zero.
     - serious
     - ``front`` compares the charge that each network holds once its own
       bottom-plate switch opens, referred to the converter input.
     - ``front`` bench; ``tests/test_front.py`` (known skew, late plate
       kick, missing and garbled records).
   * - DR-17
     - The output short left 27 to 103 mV, because the first-stage outputs
       of ``ota1`` were never reset, and the loop was open between the
       short opening and the feedback closing. Each hold started from a
       step near 1 V, and part of each residue carried into the next.
     - serious
     - The first-stage outputs of ``ota1`` and ``ota2`` are shorted while
       their stage samples, and the feedback closes before the output
       short opens. The output short of stage 1 is 8 um wide, so that it
       also holds down the charge of the stage-2 array.
     - ``settle`` prints the step at the start of hold (own row, at most
       0.5 V) at every corner and at slow-hot.
   * - DR-18
     - ``loop`` took its operating point at zero residue only. ``ota1``
       loses about 10 dB of gain at a 0.5 V residue, so the loop gain at
       full-scale residue was near 50 dB at slow-hot and fast-hot, and the
       output common mode sat 38 to 49 mV above ``vcm`` at slow-hot.
     - serious
     - ``loop`` adds an operating point at the code sine's peak residue and
       reports the lower gain and margin, and the common-mode error is
       brought within 10 mV.
     - ``loop`` bench at every corner and at slow-hot.
   * - DR-19
     - ``strongarm`` had 18 mV sigma of offset at its inputs, which is
       74 mV at 3 sigma at the converter input against the 65 mV allotment
       of the redundancy.
     - serious
     - The latch input pair is enlarged until the offset referred to the
       input is below 65 mV at 3 sigma.
     - Block mismatch runs at tt and slow-hot, recorded in the comparator
       notes.
   * - DR-20
     - Every xschem leaf was a grid of symbols joined only by net labels,
       which netlists correctly but cannot be read as a circuit.
     - minor
     - Every leaf is redrawn with wires in signal-flow order, the drawn
       cells (``ota1``, ``cmfb1``, ``bootstrap``, ``compnet``) first.
     - Netlists compared device by device before and after the redraw.

5. Review of the signed-off converter
=====================================

The converter that first gave SIGNOFF PASS on both configurations was
reviewed by rerunning its CI on a clean clone, by reading its netlists,
layout, schematics, model and waveforms, and by running ``loop`` at points
of the specification's ranges that the locked corners leave out. Its
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - The first-stage loop gain misses 50 dB at legal points of the
       ranges, 45.22 dB at ff, 1.14 V, 85 C with wcs passives, while the
       locked corners give 50.15 dB at worst. The crossings were run
       without ``loop``.
     - serious
     - ``ff_low_hot`` (ff, 1.14 V, 85 C, wcs passives) is a fourth locked
       corner of both configurations, so every row runs there. ``ota1``
       has a lower output-stage density, ``vbncas`` 40 mV lower and a load
       cascode at 0.15 um that stays saturated there, which raise the loop
       gain from 45.22 to 51.71 dB in CI (failure notes of the amplifiers,
       section 4, three attempts).
     - ``loop_gain`` and ``phase_margin`` at ``ff_low_hot`` in CI, and
       ``loop_gain_slow_hot``; every block bench, ``loop`` included, at
       the crossings (Block benches at the corner crossings).
   * - DR-22
     - CI took 281.5 CPU-minutes, about 140 minutes on 2 cores, past the
       110 minutes of the plan and the 120-minute limit of one CI run.
     - serious
     - The simulation CPU time of a clean-clone CI run is printed at its
       end. KLU, save lists, shorter ``startup`` and ``loop2`` runs,
       ``reltol=3e-4`` and larger largest steps where no printed figure
       moved by more than a tenth of its margin make the benches cheaper,
       with no row, corner, sample or fault dropped. The sum is still
       252.3 CPU-minutes after four rounds, the last of which kept no
       change, and stands in
       ``signoff/pending``. Device evaluation takes about 80% of each
       run, and about 122 CPU-minutes go before the counted windows; the
       best start state tried saves two periods (README, section 3.2).
     - The CPU time that ``.ci/run`` prints at its end, against the
       3.5-hour aim; the run-time table of the README, section 3.
   * - DR-23
     - The README opened with a 20-row results table, and the block
       diagram was only in the datasheet.
     - minor
     - The README gives the converter and its block diagram ahead of the
       results.
     - The README opening.
   * - DR-24
     - ``code.aperture_ps`` was fitted to 32 quantized codes and read 44 ps
       at all four corners on the extracted core, because the codes did not
       change. It was listed as a characteristic.
     - minor
     - ``front`` fits the MDAC's held charge against the source at the
       falling edges of ``clk``, with free gain and offset, and prints
       ``aperture_ps``. The own row ``aperture_delay`` records it at every
       corner without a limit. The code fit is printed as
       ``fit_delay_ps`` and is no characteristic.
     - ``front.aperture_ps`` (Sampled values of the first stage,
       section 5); ``tests/test_front.py`` (delays of +40 and -40 ps,
       gain and offset errors, a doubled delay, an inverted charge, a
       record without source or clock).
   * - DR-25
     - At slow-hot the first counted hold of ``code`` ends 25 ns after
       start-up. On two inputs other than the code sine the settled check
       refused the run, with the stage-1 output common mode 2.0 mV off at
       the first hold and ``vcmx`` 1 mV off at 250 ns.
     - serious
     - The ``vcmx`` divider has half its former source resistance, so the
       bias lines are within 0.6 mV from 187.5 ns at slow-hot. A counted
       window whose bias lines or output common modes move by more than
       1 mV gives no figure. The ``cmfb1`` switches are twice as wide and
       the ``vbref2`` replica loop is faster (failure notes of the
       amplifiers, sections 2.9 and 5), so the stage-1 output common mode
       moves 0.27 mV over the ``code`` check at slow-hot, against 0.70 mV
       before, and no check moved more than 0.57 mV in CI.
     - The in-deck settled check (``benches/settled.inc``) of every
       counted window at every corner; one ``code`` run at slow-hot on an
       input other than the code sine (Amplifier reset, start-up and
       common mode, section 3).
   * - DR-31
     - A full-scale input gives a 0.5 V residue, which ``loop`` never
       probed. There the loop gain was 49.52 dB at ``ff_low_hot``.
     - serious
     - None yet. Five attempts failed (amplifier failure notes, 7).
     - ``loop`` at full scale, both signs; ``signoff/pending``.

6. Review of the plan beyond the specification
==============================================

The plan's later sections and the fourth corner were reviewed by reading
and hand calculation, by a reviewer who had no part in them. The finding
that bears on the present rows is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - The fourth corner had no model-agreement pair, and ``ff_low_hot`` is
       where ``ota1``'s gain sags most with the residue, so a model gain
       fitted at one operating point is weakest there.
     - serious
     - Own agreement pairs compare ``code.sndr32_db`` with
       ``model.sndr32_db`` within 3 dB at ``ff_low_hot`` and at slow-hot.
     - ``sndr32_transistor_ff_low_hot`` against
       ``sndr32_model_ff_low_hot`` and ``sndr32_transistor_slow_hot``
       against ``sndr32_model_slow_hot``, with the goals
       ``model_agreement_ff_low_hot_db`` and
       ``model_agreement_slow_hot_db`` in ``signoff/adc.toml``.
