.. ==========================================================
.. model.rst
.. Python model of the converter
.. ==========================================================

=============================
Python model of the converter
=============================

The model converts a record of input samples through six 1.5-bit stages and
the 2-bit flash, and adds their digits with ``model.correction``, the one
Python copy of the arithmetic of ``adc_correct``. Each stage is described by
a few numbers that the ``model`` bench takes from block runs in ngspice at
its own corner, just before it simulates the records. The model gives the
SNDR and SFDR of records far longer than a transistor run can hold, and the
SNDR of the code test's 32-sample record, which is compared with the
transistors. Every figure in this note is from the model, unless it is
named as a transistor figure.

1. Stage equations
==================

A stage takes its differential input, decides with its two comparators and
holds a residue for the next stage. Each effect is one function of
``model/effects.py``, listed in the following table with its equation.

==========================  ====================================================  =========================
effect                      equation                                              function
==========================  ====================================================  =========================
residue                     r = G v + c(d), with d = -1, 0 or +1                  ``residue``
gain error                  G = (1 + Csa/Cf + Csb/Cf) / (1 + 1/T)                 ``stage_gain``
DAC levels                  c(d) = -(Csa sa + Csb sb) Vref / Cf / (1 + 1/T)       ``dac_levels``
finite settling             e = sign(r) min(abs(r), SR tau) exp(-(tw - ts)/tau)   ``settling_error``
comparator thresholds       vth = n Cb/Ca Vref - Vtrip / g                        ``capacitive_threshold``
sampling instant            each sample is taken ta after its falling clock edge  ``aperture_delay``
kT/C noise                  sqrt(2 k T / (Cf + Csa + Csb)) at the stage input     ``ktc_noise``
amplifier noise             rms at the stage output in hold, from ``.noise``      ``referred_to_input``
==========================  ====================================================  =========================

T is the loop gain in hold, and Vref is 0.5 V, the difference of ``vrefp``
and ``vrefn``. The DAC drives both halves of Cs with -Vref for d = -1
(sa = sb = -1), half a with +Vref and half b with -Vref for d = 0, and both
with +Vref for d = +1. The held residue is r - e. In the settling law the
output slews for ts = max(0, abs(r) - SR tau) / SR, then settles linearly
with tau for the rest of the window tw. Every hold starts from shorted
outputs, so the settling error is a function of the present residue only,
and the model carries nothing from one sample to the next.

A stage comparator flips one Cb unit up on its p side and one down on its n
side, so n = 2 (n = -2 for the lo comparator) and its threshold is 2 Cb/Ca
Vref, or Vref/4 with Cb = Ca/8. The flash flips two units on each side for
its outer thresholds and none for the middle one. n is counted from the
switch gates of every ``compnet`` instance in the netlists. A latch trip
point Vtrip at the latch inputs moves the threshold by Vtrip over the
network gain g = Ca / (Ca + 2 Cb). The model leaves the latch input
capacitance out of g, so it reads an offset referred to the input about 10 %
low.

Noise is drawn once per sample from a generator with a fixed seed (sampled
noise at each stage input, hold noise at each stage output, and sqrt(2 k T /
Ca) at the flash input). It is switched off for the 32-sample record.

2. Parameters and their sources
===============================

The bench runs three decks at its corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, one after the other on one thread each. The first
stage is the extracted ``mdac1_core``, and every other block is its
schematic. The parameters and their sources are listed below.

==============================  ======================================================================
parameter                       source
==============================  ======================================================================
G, c(d) of stage 1              least-squares fit of the settled residues of the transfer run (the
                                end-of-hold residue plus the settling law's error, or the value
                                late in a stretched hold), leaving out the ramp sample
G, c(d) of stages 2 to 6        the same fit on stage 2, which is the load of stage 1 in that run
tau, SR of each stage           waveform of the stretched holds (fit of the error envelope from
                                10 mV to 0.1 mV, and the steepest 0.1 ns slope between 10 % and
                                90 % of the step), the mean of the two holds
tw of each stage                the shorter of the two windows for which the settling law gives the
                                error measured at the end of each stretched hold
ta                              the ramp sample of the transfer run
Ca, Cb                          ``compnet`` in ``$SIGNOFF_NETLIST``
n of each comparator            Cb switch gates of each ``compnet`` instance in
                                ``spice/mdac1_core.spice`` (the LVS schematic of the drawn core),
                                ``spice/stage.spice`` and ``spice/flash.spice``
Vtrip                           zero, or the latch run in a mismatch sample
Cf, Csa, Csb and summing node   ``mdac1_core`` in ``$SIGNOFF_NETLIST`` (stage 1) and
                                ``spice/stage.spice`` (stages 2 to 6), with the cap_cmim area term
                                of the corner read from the section that the header loads
amplifier noise                 ``.noise`` run of ``ota1`` and ``ota2`` in their hold loops
==============================  ======================================================================

Capacitor values follow the kit's ``cap_cmim`` model: 1.5 fF/um2 of area at
typical (0.9 and 1.1 times that at bcs and wcs) and 40 aF/um of perimeter.
Capacitors between the same nodes in the extracted netlist are added in.

2.1 Transfer run
----------------

The transfer run holds the first stage with its comparators, the clock
generator, the bias cell and stage 2 with a 250 fF load, as ``settle``
does, and drives the input through 50 ohm with the code bench's clock. It
runs eleven start-up periods with the first input held, and refuses its
window through ``benches/settled.inc`` unless the bias lines and both output
common modes moved by less than 1 mV over the last four of them. Nine
samples follow, the first at 287.55 ns. The inputs are listed below.

=======  =================  ===========================================
sample   input (V)          use
=======  =================  ===========================================
1 to 3   -0.36, -0.24,      held inputs, one period each
         -0.02
4        0                  ramp at 55.6 mV/ns, the code sine's peak
                            slope, crossing 0 at the sampling edge
5 to 7   0.03, 0.26, 0.36   held inputs
8, 9     0.46, -0.46        stage-1 hold and the stage-2 hold after it
                            each stretched by 20 ns
=======  =================  ===========================================

The held inputs stay at least 45 mV from every stage-1 threshold and 35 mV
from every stage-2 threshold, and cover the three digits of both stages.
Each input moves 3 ns after a sampling edge, while stage 1 holds. A residue
is read 12.4 ns after the clock edge that starts its hold, 0.05 ns before
the edge that ends it, and the settled value 0.5 ns before the end of a
stretched hold. Stage 2 takes as its input the stage-1 residue just before
its own sampling edge. Each digit is read 10 ns after its deciding edge.

The sampled value of the ramp sample is its settled residue less c(0),
over G. ta is that value over the ramp's slope, so it holds the delay of the
source resistance, the switch and the clock path to the bottom-plate
switch, all at once.

2.2 Amplifier run
-----------------

``ota1`` and ``ota2`` are each placed in the capacitive feedback of their
hold, with Cf, Cs, the summing-node capacitance and the CMFB capacitors from
the netlists and the next stage's sampling array and comparator networks as
load. A hold loop has no DC path, so 1 TH chokes tie the summing nodes and
the CMFB node to servos, as in ``loop``; they are open at every frequency of
the noise analysis. The output noise of the differential pair is integrated
from 1 kHz to 20 GHz. ngspice's devices are silent in transient, so this is
an estimate of the hold noise, not a transient noise run. The switches of
the hold are left out of it.

The same run holds one amplifier for each of stages 3 to 6. At the
operating point the servo holds each amplifier's outputs together, and the
difference of its summing nodes is its input offset.

2.3 Mismatch samples
--------------------

A mismatch sample runs under the kit's mismatch models with signoff's seed.
Stage 1 and stage 2 take their own draws in the transfer run, so their
offsets, capacitor ratios and settling are in their fitted G and c(d). A
latch run then gives the trip point of each of the fifteen latches (two per
stage and three in the flash), from a staircase of 5 mV steps at the latch
inputs around 0.11 V, one decision every 3 ns. The capacitors of every
comparator network and of stages 3 to 6 are drawn in Python from
``$SIGNOFF_SEED`` with the kit's ``cap_cmim`` matching of 1 % over the
square root of the area in um2. Stages 3 to 6 keep the fitted transfer of
stage 2 and move it by their own drawn ratios and by their own amplifier
offset over the feedback factor, so stage 2's own draw is carried into them
as well, and their spread is overstated by about the square root of two.

3. Figures
==========

The long record holds 4096 samples at 40 MS/s, with the signal in bin 1919
(18.740 MHz) at -0.5 dBFS and with noise on. Bins 1919 and 1921 lie equally
near 18.75 MHz, and the lower one is taken. The 32-sample record is taken at
the code bench's sampling instants (falling edges of ``clk_src`` from the
first after 230 ns), late by ta, from the code bench's sine of 0.472 V
differential peak at 18.75 MHz with its phase of 10 degrees at t = 0, with
noise off. Its SNDR is the definition of ``scripts/adcmeas.py`` with the
signal in bin 15.

3.1 Corners
-----------

The figures below are from ``signoff sim signoff/adc.toml model --corner
CORNER -j 2`` on commit aa45c38, one run for tt (with ``--samples 5``), one
for ss_cold and one for ff_hot. The slow-hot column is the ss_cold run's
point at 85 C, which the row ``sndr_slow_hot`` asks for. The transistor
column is the code bench of the CI run on commit 9c3d415 with the extracted
first stage, as listed in the project's results table.

==============================  ======  =======  =======  ========
figure                          tt      ss_cold  ff_hot   slow-hot
==============================  ======  =======  =======  ========
SNDR, 4096 samples (dB)         48.67   48.81    48.64    48.69
SFDR, 4096 samples (dB)         70.72   67.77    66.44    65.99
32-sample SNDR, model (dB)      50.65   51.19    50.10    50.21
32-sample SNDR, transistors     50.36   50.10    50.11    50.11
difference (dB)                 0.29    1.09     0.01     0.10
==============================  ======  =======  =======  ========

Every corner meets the 46 dB of the specification's SNDR row and the 55 dB
of its SFDR stretch row, and the model agrees with the transistors within
the 3 dB of the agreement goals. The model's 32 codes differ from the
transistors' in one code at tt and ff_hot, two at slow-hot and four at
ss_cold, each by 1 LSB. In the model, each of those samples lies within
0.07 LSB of a code edge before the flash decides, so a difference of 0.3 mV
at the input decides them. With 32 samples the SNDR moves by about 1 dB for
each such code.

3.2 Parameters at each corner
-----------------------------

The stage parameters that the same runs derived are listed below. The loop
gain is the one that gives the fitted stage-1 gain with the extracted
capacitor ratio, so it holds every other error of the gain as well. The
settling error is the shortfall at the end of the stretched holds of
stage 1, for steps of +0.42 V and -0.42 V.

=====================================  ==========  ==========  ==========  ==========
parameter                              tt          ss_cold     ff_hot      slow-hot
=====================================  ==========  ==========  ==========  ==========
stage-1 gain                           1.998900    1.999334    1.996335    1.996969
stage-1 loop gain (dB)                 68.0        74.1        55.6        57.2
stage-1 levels c(-1), c(0), c(+1)      499.745,    499.834,    499.134,    499.220,
(mV)                                   -0.152,     -0.151,     -0.143,     -0.131,
                                       -500.027    -500.129    -499.390    -499.495
stage-1 settling error (mV)            0.070,      0.180,      0.031,      0.249,
                                       -0.038      -0.148      -0.030      -0.287
stage-1 tau (ns), SR (V/ns)            1.29, 0.30  1.48, 0.33  1.04, 0.35  1.52, 0.24
stage-2 gain                           1.998460    1.998573    1.996376    1.996037
stage-2 tau (ns), SR (V/ns)            1.26, 0.54  1.38, 0.48  0.90, 0.49  1.63, 0.42
aperture delay (ps)                    39.4        20.5        20.9        34.4
stage-1 kT/C at its input (uV)         143         121         165         150
stage-1 hold noise at its output (uV)  802         787         808         773
thermal noise at the input (uV)        519         494         541         508
=====================================  ==========  ==========  ==========  ==========

At ff_hot stage 2 ends its stretched holds 3.3 uV past its settled value,
so its window is unbounded and the model gives it no settling error.

The thermal noise at the input sums each stage's kT/C and hold noise over
the gain ahead of it. It is 0.49 to 0.54 mV rms, and the hold noise of
``ota1`` gives about 0.40 mV of it. Quantization gives 1.13 mV rms, so the
SNDR with noise lies about 0.8 dB below the 49.4 dB of an ideal 8-bit
converter at -0.5 dBFS.

The settling errors agree with the ``settle`` bench of the same CI run on
the extracted core (0.046 mV at tt, 0.175 mV at ss_cold and 0.290 mV at
slow-hot for a settled residue of -0.444 V).

3.3 Mismatch samples
--------------------

The five fixed-seed samples of the tt run above gave the figures below.

======  =========  =========  ==============  =================
seed    SNDR (dB)  SFDR (dB)  32-sample SNDR  stage-1 gain
======  =========  =========  ==============  =================
1       48.40      71.12      49.21           1.997452
2       48.31      68.20      48.99           1.998006
3       48.38      71.21      49.55           1.999400
4       48.49      71.37      50.29           1.999449
5       48.45      68.96      49.92           1.998560
======  =========  =========  ==============  =================

Every sample meets the 46 dB of ``sndr_mismatch``. The code bench over ten
fixed seeds gave 48.93 to 50.36 dB of 32-sample SNDR on the transistors
(the note on the code test over fixed-seed mismatch samples). The two sets
of draws fall on different devices, so seed by seed they do not compare.

3.4 Planted fault
-----------------

The fault ``flash_threshold_wiring`` gives the +Vref/2 network of the flash
the switch gates of its middle network, so the model's flash thresholds
become -249.6, 0 and 0 mV. One ``signoff sim`` of ``model`` at tt on a
patched copy of commit e6b35d1 gave 43.20 dB of SNDR at tt and 43.15 dB at
tt with 85 C, against at least 46 dB, and 59.27 dB of SFDR. Its transfer
run wrote the same waveform file as the unpatched run, byte for byte.

4. Run time
===========

Each bench run is the three decks in turn on one thread, then the model. The
wall times of the runs above, from the start of the run to its last line,
are listed below. Two runs shared the machine with other work.

====================================  ==============
run                                   seconds
====================================  ==============
tt, ss_cold, ff_hot, 85 C points      156 to 174
mismatch samples (with latch run)     163 to 195
====================================  ==============

The transfer run takes nearly all of it, and the amplifier run about 2 s.
The latch run took 24 s in one run outside signoff. The model itself
converts a 65536-sample record with noise in about 0.04 s of CPU time
(five repeats of ``model.pipeline.record`` on the ss_cold parameters of an
earlier run).

5. What the model leaves out
============================

The model leaves the following effects out, or reads them only through the
transfer run's fit:

* the comparators' kickback and the wiring of the drawn networks, which
  put the stage-1 thresholds of the extracted core at 129.7 and -131.2 mV at
  tt against the 124.8 mV of the capacitor ratio (results table of the
  project's overview, section 3), a shift that the redundancy absorbs;
* the noise of the switches in hold, of the comparators and of the clock,
  since the bench clock has no jitter;
* the load of stage 6, which drives the flash instead of another stage
  (stages 3 to 6 copy stage 2 with its 250 fF load);
* the curvature of a stage's transfer, which stays in the fit's misfit
  (17 to 30 uV rms for stage 1 over the corners);
* the latch input capacitance in the network gain g.

The planted fault and the unpatched runs also showed that the settled check
of 1 mV lies near the integration error of ``reltol=1e-3`` for a common
mode near 0.6 V (the note on the model bench's failures, entry 3).
