.. ==========================================================
.. crossings.rst
.. Block benches at the crossings of the corner ranges
.. ==========================================================

=====================================
Block benches at the corner crossings
=====================================

The locked corners take process, supply, temperature and passives together.
The specification's ranges also allow the crossings below, and every block
bench (``loop``, ``loop2``, ``settle``, ``front``, ``startup`` and
``replica``) was run at each of them, outside CI, with the extracted
``mdac1_core`` and every other block from its schematic. Section 4 gives
the present design, and sections 2 and 3 the earlier ``ota1``. The runs
used a throw-away configuration that includes ``signoff/adc.toml`` and adds
these corners. Each ran as one ``signoff sim`` of the six benches with
``--samples 0`` and the crossing's temperature set by ``--at``, so the rows
pinned to 85 C ran at the crossing's own temperature and no mismatch sample
ran.

1. Crossings
============

The four crossings are defined as follows.

===============  =======  ======  =====  =============  =====
name             process  supply  temp   res, cap, hbt  vddd
===============  =======  ======  =====  =============  =====
ff_high_hot_wcs  ff       1.26 V  85 C   wcs            1.26
ss_cold_bcs      ss       1.14 V  -40 C  bcs            1.14
tt_low_hot       tt       1.14 V  85 C   typical        1.14
ss_high_hot_wcs  ss       1.26 V  85 C   wcs            1.26
===============  =======  ======  =====  =============  =====

2. Results with the earlier ``ota1``
====================================

The figures of each bench on commit 4efd9a2 against its row are listed
below. Every figure meets its row, and "no figure" marks a run that gave
none.

==============================================  ===============  ===========  ==========  ===============
figure (limit)                                  ff_high_hot_wcs  ss_cold_bcs  tt_low_hot  ss_high_hot_wcs
==============================================  ===============  ===========  ==========  ===============
loop gain at the peak residue (at least 50 dB)  50.99            63.21        no figure   59.83
loop phase margin (at least 60 deg)             76.61            65.09        no figure   76.44
loop cm phase margin (at least 45 deg)          73.01            71.26        no figure   74.73
loop cm error (at most 10 mV)                   4.47             8.02         no figure   2.96
settle error (at most 3.906 mV)                 0.1324           0.0561       0.1179      0.2065
hold step (at most 0.5 V)                       0.466            0.483        0.465       0.467
loop2 phase margin (at least 60 deg)            77.62            76.35        73.38       78.61
loop2 cm phase margin (at least 45 deg)         80.84            79.81        81.71       81.58
loop2 gain (dB)                                 55.8             60.62        53.92       58.19
loop2 cm error (mV)                             5.43             18.56        4.37        10.62
front difference (at most 25 mV)                4.03             10.43        6.61        6.8
front aperture delay (ps)                       -11.1            66.5         29          46.9
startup settle (at most 1000 ns)                162              124          174         174
replica phase margin (at least 45 deg)          66.83            70.97        73.03       75.75
replica gain margin (at least 6 dB)             13.12            11.58        12.69       13.59
==============================================  ===============  ===========  ==========  ===============

The ``loop`` run at tt_low_hot gave no figure, because its settled check
refused the run: the stage-1 output common mode moved 1.28 mV over the
counted span against the 1 mV allowed. Every other run passed its settled
check before its figures were taken. It was the slow stage-1 common-mode
start-up of the amplifier failure notes (section 2.9) at 85 C and the low
supply, and section 3 gives the run after its fix.

The loop gain at ff_high_hot_wcs clears its row by 0.99 dB, and the
``loop2`` common-mode error at ss_cold_bcs (18.56 mV) is the largest of
any run. No row gates ``loop2.cm_error_mv``.

Only the printed figures of these runs were read, not their waveforms.

3. Stage-1 loop after the short load cascode
============================================

The short load cascode of ``ota1`` and the wider ``cmfb1`` switches
(amplifier failure notes, sections 2.9 and 4.4) change the stage-1 loop, so
``loop`` was run again at two crossings, on the extracted core with the same
throw-away configuration. The other benches were not run again at the
crossings. The figures are listed in the following table.

===============================================  ===============  ==========
figure (limit)                                   ff_high_hot_wcs  tt_low_hot
===============================================  ===============  ==========
commit                                           e190e84          74e7802
loop gain at the peak residue (at least 50 dB)   54.97            52.50
loop phase margin (at least 60 deg)              76.02            71.52
loop cm phase margin (at least 45 deg)           74.28            75.40
loop cm error (at most 10 mV)                    3.25             1.84
largest move in the settled check (mV)           not read         0.22
===============================================  ===============  ==========

Commit 74e7802 also holds the faster ``vbref2`` replica (amplifier failure
notes, section 5), which sets the common mode of stage 2, the load of
``loop``.


4. Every block bench on the present design
==========================================

All six block benches ran again at the four crossings on commit 569db85,
whose circuits are those of the CI run named in the README: ``ota1`` with
the short load cascode, the wider ``cmfb1`` switches and the faster
``vbref2`` replica. Each crossing ran as one ``signoff sim`` of the six
benches with the throw-away configuration of section 1, ``--samples 0``
and the crossing's temperature set by ``--at``, on the extracted
``mdac1_core``. Every run passed its settled check; the largest move over a
counted span was 0.49 mV (``settle`` at tt_low_hot), against the 1 mV
allowed. The figures are listed in the following table.

==============================================  ===============  ===========  ==========  ===============
figure (limit)                                  ff_high_hot_wcs  ss_cold_bcs  tt_low_hot  ss_high_hot_wcs
==============================================  ===============  ===========  ==========  ===============
loop gain at the peak residue (at least 50 dB)  54.97            60.23        52.50       57.55
loop phase margin (at least 60 deg)             76.02            66.04        71.52       76.18
loop cm phase margin (at least 45 deg)          74.29            67.42        75.40       76.11
loop cm error (at most 10 mV)                   3.25             **11.23**    1.84        2.72
settle error (at most 3.906 mV)                 0.1026           0.1295       0.1343      0.2093
hold step (at most 0.5 V)                       0.467            0.484        0.465       0.468
loop2 phase margin (at least 60 deg)            77.62            76.35        73.38       78.60
loop2 cm phase margin (at least 45 deg)         80.87            79.82        81.71       81.59
loop2 gain (dB)                                 55.80            60.62        53.92       58.19
loop2 cm error (mV)                             5.75             18.61        4.13        10.36
front difference (at most 25 mV)                4.02             10.52        6.60        6.79
front aperture delay (ps)                       -11.1            66.7         29.2        47.0
startup settle (at most 1000 ns)                162              124          174         162
replica phase margin (at least 45 deg)          59.89            68.79        71.65       74.16
replica gain margin (at least 6 dB)             11.62            10.72        11.83       12.61
==============================================  ===============  ===========  ==========  ===============

One figure misses its row. At ss_cold_bcs the stage-1 output common mode in
hold sits 4.92 mV below ``vcm`` at zero residue and 11.23 mV below at the
+0.45 V residue, against the 10 mV of ``cm_error``. The settled check of
that run moved 0.19 mV, so the level is the circuit's steady state, not its
start-up. On the locked corners the CI run gives at most 6.49 mV (tt), and
the earlier design gave 8.02 mV at this crossing (section 2). The miss
stands in ``signoff/pending`` under ``cm_error_crossing`` until the stage-1
common-mode loop is mended. One trial was made on a scratch branch: 2 pF
of decoupling on ``vbncas`` in ``bias`` brought ``loop`` at ss_cold_bcs to
7.22 mV, with its loop gain at 60.28 dB.
The same change made ``loop`` at tt and at slow-cold refuse its settled
check, with the stage-2 output common mode moving 2.83 mV and 3.38 mV over
the counted span, so it was not taken. With 1 pF ``loop`` gave 7.80 mV
there with its check passed, but no other bench or corner has run with it
(amplifier failure notes, section 6).

The ``loop2`` common-mode error at ss_cold_bcs (18.61 mV) is again the
largest of any ``loop2`` run, and no row gates it. Only the printed figures
and the settled checks of these runs were read, not their waveforms.
