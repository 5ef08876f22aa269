.. ==========================================================
.. crossings.rst
.. Block benches at the crossings of the corner ranges
.. ==========================================================

=====================================
Block benches at the corner crossings
=====================================

The locked corners take process, supply, temperature and passives together.
The specification's ranges also allow the crossings below, and the shortest
bench of each block was run once at each of them, outside CI. The runs used
a throw-away configuration that includes ``signoff/adc.toml`` and adds these
corners, on a scratch merge of the amplifier, reset-phase and bias rework
(commit e613389). Figures are schematic, except those of start-up
(section 3).

1. Crossings
============

The three crossings are defined as follows.

=============  =======  ======  =====  =========================  =====
name           process  supply  temp   res, cap, hbt              vddd
=============  =======  ======  =====  =========================  =====
ff_low_hot     ff       1.14 V  85 C   bcs                        1.14
ss_cold_bcs    ss       1.14 V  -40 C  bcs                        1.14
ff_hot_wcs     ff       1.26 V  85 C   wcs                        1.26
=============  =======  ======  =====  =========================  =====

Slow and cold is a locked corner (ss_cold) and is not repeated here. The
``settle`` bench also ran each crossing at 85 C through its slow-hot row,
which adds ss_cold_bcs at 85 C.

2. Results
==========

The figures of each bench against its row are listed below.

=========================================  ===========  ===========  ===========  =====
figure (limit)                             ff_low_hot   ss_cold_bcs  ff_hot_wcs   met
=========================================  ===========  ===========  ===========  =====
settle error (at most 3.906 mV)            0.0018       0.0048       0.0559       yes
settle error, 85 C (at most 3.906 mV)                   0.0059                    yes
hold step (V)                              0.477        0.473        0.484
loop2 phase margin (at least 60 deg)       70.5         78.6         78.1         yes
loop2 cm phase margin (at least 45 deg)    80.2         78.2         79.6         yes
loop2 gain (dB)                            53.2         63.4         55.0
loop2 cm error (mV)                        4.99         15.05        5.04
front difference (at most 25 mV)           0.96         3.92         1.04         yes
front hi threshold (mV)                    125.24       124.62       124.04
startup settle (at most 1000 ns)           174          162          162          yes
startup settle, 85 C (at most 1000 ns)                  199                       yes
=========================================  ===========  ===========  ===========  =====

The settle, loop2 and front runs passed the shared settled check before
their figures were taken.

3. Start-up
===========

The first ``startup`` runs at the crossings, on the schematic with the
measurement of that time, gave 1489 ns at all three. That was the
measurement's fault and not a late start-up (integration note 2.12). The
bench was run again at the three crossings with the fixed measurement, on
commit c471d1e with the extracted first stage, and those are the figures in
the table. At ss_cold_bcs the run at 85 C gave 199 ns. Only the printed
figures and end values of these runs were read, not their waveforms.
