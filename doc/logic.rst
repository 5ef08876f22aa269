.. ==========================================================
.. logic.rst
.. Correction logic and its self-checking bench
.. ==========================================================

============================================
Correction logic and its self-checking bench
============================================

``adc_correct`` registers the 15 raw digits of the converter, delays the
earlier stages until the digits of one sample line up, and adds them into an
8-bit code. The ``logic`` bench runs the RTL in Icarus on about 35,000 digit
words and compares every code with the one given by ``model/correction.py``,
the Python copy of the same arithmetic. It also checks the valid flag and
counts unknown outputs after reset. Its figures come from RTL simulation,
which no process corner bears on, so its rows are judged at tt only.

1. Correction logic
===================

Stage s (1 to 6) gives ``digits[2s-2]``, set above -Vref/4, and
``digits[2s-1]``, set above +Vref/4. The flash gives ``digits[14:12]`` in any
order. A stage value is the number of its digits set (0 to 2) and the flash
value is 0 to 3. The code is the sum of the stage values weighted 64, 32, 16,
8, 4 and 2, plus the flash value. Vref is 0.5 V.

1.1 Ports
---------

The ports of ``adc_correct`` are listed below.

==========  =========  ==================================================
port        direction  function
==========  =========  ==================================================
``clk``     in         ``clkd`` of the converter, 40 MHz
``rst_n``   in         asynchronous reset, active low
``digits``  in         15 raw digits
``code``    out        corrected code, 0 to 255
``valid``   out        high while ``code`` holds a sample taken after reset
==========  =========  ==================================================

1.2 Digit timing and registers
------------------------------

Stage 1 decides sample n at falling edge F(n) of ``clk``. Each later stage
decides half a period after the one before it, so the flash decides at
F(n+3). A digit changes about 1.7 ns after its deciding edge and holds until
the next decision of its stage. Odd stages and the flash are registered on
the rising edge and even stages on the falling edge, in the middle of their
valid windows. R(n) below is the rising edge after F(n).

=======  ==============  =====================================  ===============
stage    deciding edge   first registers                        further delays
=======  ==============  =====================================  ===============
1        F(n)            ``stage_q[0]`` at R(n)                 3
2        R(n)            ``even_q[0]``, then ``stage_q[1]``     2
3        F(n+1)          ``stage_q[2]`` at R(n+1)               2
4        R(n+1)          ``even_q[1]``, then ``stage_q[3]``     1
5        F(n+2)          ``stage_q[4]`` at R(n+2)               1
6        R(n+2)          ``even_q[2]``, then ``stage_q[5]``     0
flash    F(n+3)          ``flash_q`` at R(n+3)                  0
=======  ==============  =====================================  ===============

Each even stage passes ``even_q`` at the falling edge after its decision and
``stage_q`` at the rising edge after that. Every digit of sample n is in
place after R(n+3). The sum is registered in ``code`` at R(n+4) and read at
F(n+5), five periods after the sampling edge.

1.3 Reset and valid
-------------------

``rst_n`` clears every register at once. The counter ``fill`` counts rising
edges after the release up to 5, and ``valid`` is set at the sixth. The first
sample whose digits were all taken after the release is therefore read with
``valid`` still low, and ``valid`` is high from the next sample on.

2. Testbench
============

``tb/tb_adc_correct.sv`` drives ``clk`` with a 25 ns period and 50% duty. It
applies the digits of each stage for sample k 1.7 ns after that stage's
deciding edge of section 1.2, from a stream of digit words and expected codes
read with ``$readmemh``. Digits of a sample outside the stream are zero.

At every falling edge F(k) the testbench reads ``code`` and ``valid`` for
sample n = k - 5. It judges them by the number of rising edges of ``clk``
since ``rst_n`` was last released, counted by its own register ``run``, as
listed below.

==================  ==========================================  ==========================================
``run`` at F(n+5)   sample n                                    required
==================  ==========================================  ==========================================
below 5             taken partly before the release             ``valid`` low
5                   the first whole sample after the release    ``valid`` low, or high with the right code
6 (its limit)       whole                                       ``valid`` high and the right code
==================  ==========================================  ==========================================

Every miss of either kind adds one to ``failures``, and every code compared
adds one to ``vectors``. The testbench stops with an error when a stream
entry is missing or unreadable or when the stream holds more entries than
given.

``tb/run_logic.py`` is the bench command. It writes the stream into
``$SIGNOFF_DIR``, compiles ``rtl/adc_correct.sv`` with the testbench there
(``iverilog -g2012 -Wall``), so that a patched copy of the RTL is what runs,
and runs ``vvp``. It prints ``failures``, ``vectors`` and ``unknown_outputs``.
It exits non-zero when compiling or simulating fails, or when a figure line
is missing, printed twice or not a whole number.

3. Digit streams
================

``tb/streams.py`` writes the stream as one hex line per sample, the expected
code above the 15-bit word. The expected codes come from
``model.correction.correct``. The sections are listed below in stream order.

=========================  =======  ========================================================
section                    samples  content
=========================  =======  ========================================================
lead-in                    4        mid-scale word (code 128), cleared by the first reset
range ends                 32       all-zero and all-ones words (codes 0 and 255) in runs of
                                    6, then 16 full-scale steps and 4 mid-scale words
ramps                      2500     an ideal 1.5-bit pipeline on a 250-point ramp from
                                    -1.1 Vref to +1.1 Vref, for each of ten offset sets
combinations               32768    every 15-bit digit word once, shuffled (seed 1)
reset gap                  16       random words around the second reset (seed 2)
range ends after reset     32       as range ends
=========================  =======  ========================================================

The ideal pipeline amplifies each residue by exactly 2 and subtracts -Vref, 0
or +Vref. Its flash thresholds are -Vref/2, 0 and +Vref/2. The comparator
thresholds of the stages are moved from -Vref/4 and +Vref/4 by each of the
following offset sets:

* none
* both thresholds of every stage raised by Vref/4
* both lowered by Vref/4
* the lower raised and the upper lowered by Vref/4, so both sit at 0
* the lower lowered and the upper raised by Vref/4, to -Vref/2 and +Vref/2
* both raised by Vref/4 in odd stages and lowered in even stages
* four sets drawn uniformly within plus and minus Vref/4 (seed 1)

At these redundancy edges a residue reaches plus or minus Vref, the end of
the next stage's range. Beyond full scale every stage saturates. Every ramp
code therefore equals the ideal quantizer floor(vin/LSB + 128), clipped to 0
and 255, and the tests check that it does. The combinations hold every digit
combination of every stage and of the flash together, including an upper
digit without its lower one and flash bubbles. These count by number.

4. Reset test
=============

``rst_n`` is asserted 1 ns into the run and released 2.5 ns after F(1), in the
low phase of ``clk``, as in the converter benches. A second reset is asserted
5 ns after F(35312), in the reset gap, and released 4 ns after the second
rising edge that follows it, in the high phase.

From one period after the first assertion to the end of the run, ``code``
and ``valid`` are read just before every edge of ``clk`` of either kind. Each
edge at which any of the nine bits is X or Z adds one to
``unknown_outputs``. The count thus covers both resets, the periods before
the first valid code after each release, and normal operation. The count
starts one period late so that a synchronous reset has taken effect by then.

5. Results
==========

The figures of one run of ``signoff sim signoff/adc.toml logic --corner tt``
on commit 9c72175 are listed below. The run took 1.7 s of wall time.

=====================  ===============  ========
figure                 limit            result
=====================  ===============  ========
``failures``           at most 0        0
``vectors``            at least 1000    35343
``unknown_outputs``    at most 0        0
=====================  ===============  ========

The 35352 samples of the stream less the nine not compared give 35343. The
nine are sample 0, taken partly during the first reset, sample 1, the first
whole sample, read with ``valid`` low, and samples 35308 to 35314 around the
second reset.

A separate Icarus run of the same stream with a monitor on ``clk``,
``rst_n``, ``digits``, ``code``, ``valid`` and ``run`` was read over its first
22 periods and around the second reset. Each digit changed 1.7 ns after its
deciding edge, and ``rst_n`` rose at 52.5 ns and 882866.5 ns. ``valid`` rose
at the sixth rising edge after each release. The code of sample 4, the first
all-zero word, appeared at R(8) (237.5 ns) and was read at F(9) (250 ns).
Before reset ``code`` and ``valid`` were X, and from the assertion at 1 ns
they were 0.

6. Planted fault
================

The patch ``tests/faults/logic_stage3_alignment.patch`` gives stage 3 one
delay register instead of two, so the code of sample n takes the stage-3
digits of sample n+1. It is caught by the row ``logic_failures``. On a
patched copy of commit 9c72175 in a scratch folder, one run of ``signoff sim
signoff/adc.toml logic --corner tt`` gave 20608 failures, with 35343 vectors
and no unknown output. That is the number of compared samples whose stage-3
value differs from that of the next sample.

7. Tests
========

``tests/test_logic.py`` holds the tests listed below. The RTL slips are made
by text replacement in a copy of ``rtl/adc_correct.sv`` in a temporary
folder. All 25 tests passed on commit 9c72175.

===================================  ==============================================================
test                                 known answer
===================================  ==============================================================
hand-worked inputs                   0.3 V and -0.3 V give codes 204 and 51, and 0.2 V with every
                                     threshold raised by Vref/4 gives 179, each with its digits
ramps                                the ideal quantizer at every point of every offset set
stream sections                      every word once, contiguous sections, codes 0 and 255 at both
                                     ends, the second reset inside its gap
stream file                          three known hex lines, and bad lengths and values fail
log parsing                          ``tests/cases/logic_known.log`` gives 3, 1207 and 0, and a
                                     missing, garbled or repeated figure line fails
clean RTL                            0 failures, 35343 vectors, 0 unknown outputs
stage-3 alignment slip               20608 failures, computed from the stream
``valid`` from the fourth edge       2 failures, one partial sample after each release
``valid`` and ``fill`` not reset     70712 unknown outputs (every edge) and 35352 failures
RTL that does not compile            an error that names ``iverilog``
garbled, short and long streams      the testbench stops at entry 7, at entry 19, and on too
                                     many entries
bench command                        the three figure lines, and a non-zero exit without a run folder
===================================  ==============================================================

8. Failures met
===============

8.1 Every edge counted as unknown
---------------------------------

The first run of the bench gave 70712 unknown outputs, one at every edge,
while every code matched. Icarus 13 returns 1 from ``$isunknown`` on the
concatenation ``{code, valid}`` even when every bit is known, while
``$isunknown`` of a declared vector reads correctly. The outputs are now
gathered on the wire ``outputs`` first, and the clean RTL gives 0. The test
with ``valid`` and ``fill`` left unreset still gives the full count.
