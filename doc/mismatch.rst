.. ==========================================================
.. mismatch.rst
.. Code test over fixed-seed mismatch samples
.. ==========================================================

==========================================
Code test over fixed-seed mismatch samples
==========================================

The code test was run over ten mismatch samples at tt, 1.2 V and 27 C, with
seeds 1 to 10, on commit af9ad32 with the extracted first stage
(``signoff sim signoff/adc.toml code --corner tt --at temp=27 --samples 10
-j 3``, the command of ``make code-seeds`` with the temperature pinned and
three runs at a time). Its circuits are those of the CI run named in the
README. Each sample is one fixed-seed mismatch draw, and the release bar is
2 LSB on every seed.

1. Results
==========

The figures of each sample are listed below.

======  =====================  ======================  ==========
seed    largest error (LSB)    32-sample SNDR (dB)     power (mW)
======  =====================  ======================  ==========
1       1                      50.19                   3.258
2       1                      50.29                   3.338
3       1                      50.29                   3.398
4       1                      50.63                   3.295
5       1                      50.78                   3.321
6       1                      50.78                   3.283
7       1                      50.07                   3.395
8       1                      50.29                   3.176
9       2                      49.56                   3.318
10      1                      50.78                   3.185
======  =====================  ======================  ==========

Every seed meets the 2 LSB bar. The same run gave 1 LSB, 50.21 dB and
3.321 mW without mismatch. Seed 9 reads every code one LSB above the run
without mismatch, and two codes (247 and 69 there) two LSB above, which an
input-referred offset of about one LSB gives. Each run passed its settled
check before its record, with at most 0.54 mV of move (seed 2). Only the
printed figures and the codes of seed 9 were read, not the waveforms.
