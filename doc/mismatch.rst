.. ==========================================================
.. mismatch.rst
.. Code test over fixed-seed mismatch samples
.. ==========================================================

==========================================
Code test over fixed-seed mismatch samples
==========================================

The code test was run over ten mismatch samples at tt, 1.2 V and 27 C, with
seeds 1 to 10, on commit bf2598c with the extracted first stage
(``signoff sim signoff/adc.toml code --corner tt --samples 10 -j 3``, the
command of ``make code-seeds`` with three runs at a time). Each sample is
one fixed-seed mismatch draw, and the release bar is 2 LSB on every seed.

1. Results
==========

The figures of each sample are listed below.

======  =====================  ======================  ==========
seed    largest error (LSB)    32-sample SNDR (dB)     power (mW)
======  =====================  ======================  ==========
1       1                      50.36                   3.449
2       1                      49.83                   3.375
3       1                      49.26                   3.509
4       1                      49.27                   3.449
5       1                      48.93                   3.432
6       1                      50.07                   3.329
7       1                      49.81                   3.554
8       1                      49.99                   3.377
9       1                      49.10                   3.307
10      1                      49.83                   3.277
======  =====================  ======================  ==========

Every seed meets the 2 LSB bar with 1 LSB of largest error. The same run
gave 1 LSB and 50.36 dB without mismatch. Each run passed its settled check
before its record, and only the printed figures were read, not the
waveforms.
