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
record of the code-test sine, and takes the aperture delay from the MDAC's
held values. The results of section 6 are schematic simulations, and the
aperture delays of section 5 come from the extracted core.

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
sampling edge        ``clk`` at the pin at 50 % of its fall
comparator           midway between ``pse`` at 5 % and ``ps`` at 95 %
decision             ``lat1`` at 95 % of its fall, plates settled
MDAC and residue     ``ph2`` at 95 % of its fall
===================  ====================================================

The percentages are of the phases' high level, which is taken from the
plateau of ``ph2`` (its 75th percentile) rather than from its peak. The
level of ``clk`` is taken from its own plateau in the same way. On the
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

5. Aperture delay
=================

The aperture delay is the time from the falling edge of ``clk`` at the
converter pin to the instant at which the source had the value that the MDAC
holds. It is taken from the 50 % crossing of ``clk`` at the pin, so it
depends on the edge there. Every figure below is for ``clk`` driven through
50 ohm by a 100 ps edge, as in every bench, and a faster edge at the pin
gives a shorter delay. The held value h(k) of sample k is the MDAC value
of section 1, and s is the differential source ``srcp - srcn`` ahead of the 50 ohm input
resistors, as the deck writes it. With t(k) the falling edge of ``clk`` that
starts sample k, the delay tau is fitted in least squares together with a
gain g and an offset c::

    h(k) = g·s(t(k) + tau) + c

Gain and offset are fitted with it, so neither moves tau. At the peak slope
of 55 mV/ns one picosecond is 0.055 mV of held value. The fit fails when g
comes out negative, or when tau lies beyond 2 ns, which is taken as a wrong
edge. The figure is ``aperture_ps``, and the own row ``aperture_delay``
records it at every corner without a limit.

The held value carries the lag of the input network while it tracks, so the
delay is the opening of the bottom-plate switch less that lag. The MDAC
value must be read at the end of hold, with the summing nodes at virtual
ground. Just after ``pse`` falls the plates do not yet hold the charge of
the summing-node parasitics, and a fit to values read 0.2 ns after ``pse``
gave 167 ps at tt in place of 39.6 ps.

The delays below are from ``signoff sim signoff/adc.toml front --corner
CORNER -j 1`` with the deck of commit 53e72ba, with ``mdac1_core`` from its
extracted layout (capacitance only) and every other block from its
schematic, and figures from the script of commit f9aafc7. The opening is
``pse`` at 5 % of its fall, after the ``clk`` edge. The residue column is
the same fit to (residue + D·Vref)/2 at the end of hold.

==============  ===========  ===========  ========  ===========  ===========
corner          delay (ps)   opening      gain      rms misfit   residue
                             (ps)                   (mV)         fit (ps)
==============  ===========  ===========  ========  ===========  ===========
tt              39.6         382          0.9996    0.10         37.8
ss_cold         20.7         501          0.9992    0.11         18.9
ff_hot          21.1         303          0.9994    0.06         19.1
ff_low_hot      -17.6        351          0.9992    0.05         -19.7
==============  ===========  ===========  ========  ===========  ===========

The MDAC value was read against the source at the three samples of steepest
slope at tt and at ff_low_hot. It is flat from 4 to 5 ns after the ``clk``
edge until the reading, which falls on that plateau before ``ph2`` moves. At
samples where the slope exceeds 30 mV/ns, the delay of each single sample
lies within 5 ps of the fit (35.3 to 43.8 ps at tt). The model's own
aperture parameter, from its transfer runs on commit aa45c38, is 39.4,
20.5 and 20.9 ps at tt, ss_cold and ff_hot (Python model of the converter,
section 3.2).

The code bench fits one delay to its 32 codes before it takes the code
error, and prints it as ``fit_delay_ps``. The codes do not change over a few
tens of picoseconds, so that fit read 44 ps at every corner of the CI run on
commit cfa53b1, and it is not a characteristic of the converter.

6. Results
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
