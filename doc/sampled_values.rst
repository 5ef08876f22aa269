.. ==========================================================
.. sampled_values.rst
.. Sampled values of the first stage and their measurement
.. ==========================================================

======================================
Sampled values of the first stage
======================================

The first-stage MDAC and its two comparators sample the input through
separate networks on the same bootstrapped gates and early-phase line. The
``front`` bench compares what each network holds once its own bottom-plate
switch has opened, referred to the converter input, over one coherent
record of the code-test sine. Figures are schematic simulations.

1. Values compared
==================

The MDAC value is the charge held on its four 100 fF units at the end of
hold, as an input voltage. It is the weighted plate differential across the
units less the summing-node differential, read just before ``ph2`` falls,
when the summing nodes are back at virtual ground.

A comparator value is the input that would leave the same charge on its
latch-side node while tracking. It is the differential of the two input
plates less the node differential times the node's capacitance over Ca.
It is read after ``pse`` has fallen and before ``ps`` starts to fall, while
the node floats and the plates still track the input. The node stays
floating until the decision, so its charge is conserved while the plates
move to ``vrefn`` and Cb flips. The change of plate differential between
the two readings is therefore the capacitance ratio times the change of
node differential, plus the threshold. Both are fitted over the record. A
far-plate kick after the sampling edge moves plate and node together and
leaves the value unchanged.

``sample_difference_mv`` is the largest difference between the MDAC value
and either comparator value over the record.

2. Reading instants
===================

The instants are taken from the clock phases of every sample, as listed
below.

===================  ====================================================
value                instant
===================  ====================================================
comparator           midway between ``pse`` at 5 % and ``ps`` at 95 %
decision             ``lat1`` at 95 % of its fall, plates settled
MDAC and residue     ``ph2`` at 95 % of its fall
===================  ====================================================

The percentages are of the phases' high level, which is taken from the
plateau of ``ph2`` (its 75th percentile) rather than from its peak. On the
extracted core the couplings of the boosted gate lines kick the phases up to
1.26 V at ss, 1.14 V, -40 C, and a peak-based level then left no 95 %
crossing and no sample.

The measurement fails when a comparator's charge changes by more than 2 mV
(as an input voltage) between reading and decision, because a reading
instant would then be wrong.

3. Settled record
=================

The record is the 32 samples taken from 250 ns on, 15 cycles of the sine,
and the run lasts 1052 ns. The shared settled check reads ``vbn``, ``vbp``,
``vcmx``, ``vbref1`` and ``vbref2`` as the record starts and the stage-1 and
stage-2 output common modes at the end of a hold, each again one record
(800 ns) later. A line that moved by more than 1 mV ends the run without a
record and without a figure.

4. Residue offset
=================

``residue_offset_mv`` is the mean of residue + D·Vref over the record, with
D the digit of the two comparators and Vref read at the references. Over a
whole coherent record the sampled sine sums to zero, so the mean is the
offset of the residue at the stage output, whatever the sampling instant
and gain.

5. Results
==========

The runs below were made on three versions of the circuit: the first
``strongarm`` with the earlier amplifiers and clocks (record from 900 ns and
a settled check of its own), the resized ``strongarm`` on the same circuit,
and the resized ``strongarm`` with the reworked amplifiers, reset phases and
bias (the shared settled check, record from 250 ns). The ratio is Ca over the
latch-side node capacitance, fitted as in section 1.

======================  ====================  ==========  ==========  ==========
circuit                 figure                tt          ss_cold     ff_hot
======================  ====================  ==========  ==========  ==========
first strongarm         difference (mV)       1.99        4.63        1.35
first strongarm         hi threshold (mV)     124.50      122.86      125.26
first strongarm         ratio                 0.7465      0.7534      0.7397
resized strongarm       difference (mV)       2.22
resized strongarm       ratio                 0.7329
reworked stage          difference (mV)       2.00        4.71        0.94
reworked stage          hi threshold (mV)     124.58      122.84      125.21
reworked stage          ratio                 0.7329      0.7410      0.7253
======================  ====================  ==========  ==========  ==========

The residue offset was 0.00 mV in every run without mismatch. The five
fixed-seed mismatch samples at tt on the reworked stage gave the figures
below.

======================  ==================
figure                  five samples
======================  ==================
difference (mV)         2.41 to 2.83
residue offset (mV)     2.28 to 6.20
======================  ==================

The waveforms behind the figures were read for the largest difference of
each corner run. The comparator reading falls after ``pse`` has reached
ground and before ``ps`` leaves its high level, the decision reading falls
after the plates have settled at ``vrefn`` and before ``lat1`` moves, and
the MDAC reading falls after the residue has settled. The differences
alternate in sign with the slope of the sine, which is a timing skew of
about 36 ps at tt and 83 ps at ss_cold at the 55 mV/ns peak slope.
