# acastage

acastage is an 8-bit, 40 MS/s pipelined ADC for the baseband receive path of a
radio chip on IHP SG13G2, designed at transistor level for a 1.2 V supply. Full
scale is 1 V peak-to-peak differential around 0.6 V, driven from a 50 ohm
source. The input is sampled directly on the first-stage MDAC, with no
front-end sample-and-hold. The first-stage comparators sample through copies of
the MDAC's switches, on the MDAC's own bootstrapped gates and early-phase line,
so that both sample the same instant. The first-stage core is drawn in Magic,
and every converter bench simulates its extracted netlist.

The signal path and the blocks that serve it are shown below.

```
inp,inn -50R-+-[stage 1: mdac1_core (drawn) + 2 strongarm + decode]-[stage 2]- ... -[stage 6]-[flash]
             |    (comparator networks on the MDAC's bootstrapped gates)
clk -[clockgen: ph1, ph2, early phases, reset phases, lat1, lat2, clkd]--> every stage
ibias -[bias: cascoded mirrors, vcmx, replica CMFB references]--> every OTA and comparator
15 raw digits -[adc_correct (SystemVerilog): alignment, redundant-digit addition]--> code[7:0]
```

Odd stages and the flash sample while `clk` is high and even stages while it
is low. Six 1.5-bit stages and a 2-bit flash give the 15 raw digits, which
`adc_correct` aligns and adds into an 8-bit code.

The datasheet, `doc/datasheet.rst`, holds the description, pins, timing,
every characteristic at every corner with its source and run, the
typical-performance plots, the power by block, the verification and the
design review.

## 1. Results

Every figure in this section comes from the `signoff run` of one run of
`.ci/run` on a clean clone of commit 43019f5, with `mdac1_core` taken from
its extracted layout (capacitance only) and every other block from its
schematic, unless a sentence names another run. The typical corner is tt,
1.2 V, 27 C. Slow-cold is ss, 1.14 V, -40 C and slow-hot ss, 1.14 V, 85 C,
both with wcs passives. Fast-hot is ff, 1.26 V, 85 C with bcs passives, and
fast-low-hot ff, 1.14 V, 85 C with wcs passives.

The transistor rows of the specification and the project's own rows are
listed in the following table. A blank cell is a corner at which the row
does not run. The aims are the project's targets for margin and gate
nothing.

| figure | limit | aim | tt | slow-cold | fast-hot | fast-low-hot | slow-hot |
|---|---|---|---|---|---|---|---|
| code test, largest error (LSB) | at most 2 | 1 | 1 | 1 | 1 | 1 | 1 |
| code test, 32-sample SNDR (dB) | recorded | 48 | 50.21 | 50.21 | 50.10 | 48.15 | 49.88 |
| power (mW) | at most 13, tt | under 4 | 3.32 | | | | |
| code test at 60 MS/s, largest error (LSB) | stretch, at most 2 | | 1 | | | | |
| sampled-value difference (mV) | at most 25 | 15 | 5.76 | 10.77 | 4.18 | 4.87 | |
| the same, five mismatch samples at tt (mV) | at most 25 | | 5.96 to 7.29 | | | | |
| stage-1 aperture delay after the `clk` edge, `clk` driven through 50 ohm by a 100 ps edge (ps) | recorded | | 40.8 | 22.5 | 22.0 | -16.5 | |
| stage-1 residue offset, five mismatch samples at tt (mV) | own row, at most 7.8 | | 1.53 to 6.94 | | | | |
| first residue settling error (mV) | at most 3.906 | 2 at slow-hot | 0.019 | 0.102 | 0.026 | 0.160 | 0.368 |
| hold step at the start of hold (V) | own row, at most 0.5 | | 0.471 | 0.493 | 0.466 | 0.466 | |
| stage-1 loop gain, worst of zero, +0.45 V and full-scale (+-0.5 V) residues (dB) | at least 50 | 53 | 58.35 | 61.82 | 53.60 | 49.52, fails | 51.80 |
| stage-1 phase margin, worst of the same residues (deg) | at least 60 | | 72.85 | 74.40 | 68.05 | 75.79 | 74.18 |
| stage-1 common-mode phase margin (deg) | own row, at least 45 | | 71.45 | 72.97 | 72.05 | 75.73 | |
| stage-1 output common mode against `vcm` (mV) | own row, at most 10 | | 7.13 | 5.19 | 2.82 | 3.50 | |
| stages 2 and 6, phase margin (deg) | own row, at least 60 | | 77.03 | 86.96 | 66.82 | 78.21 | |
| stages 2 and 6, common-mode phase margin (deg) | own row, at least 45 | | 80.35 | 80.85 | 80.40 | 81.49 | |
| start-up from a 100 ns supply ramp (ns) | own row, at most 1000 | | 149 | 149 | 162 | 162 | 174 |

Every transistor row and own row is met at every corner where it runs,
except one. The stage-1 loop gain at the full-scale residue fails at
fast-low-hot, 49.52 dB at +0.5 V (49.57 dB at -0.5 V) against 50 dB, and
stands in `signoff/pending` after five recorded attempts on the output
stage of `ota1` (amplifier failure notes, section 7). At the +0.45 V
residue, the peak of the code sine, it is 51.71 dB there. At full scale
the outputs of `ota1` reach 0.35 and 0.85 V, where the output cascode and
the output load sit at or past the edge of saturation (operating points of
the schematic `ota1`). The 53 dB aim is missed at fast-low-hot
and slow-hot. The spread of the stage-1 residue offset over the five
mismatch samples is 6.94 mV against 7.8 mV, and a trial output stage with
more fingers, which drew other values for the same samples, reached
10.98 mV (section 7.3 of the same notes). The aperture delay is fitted to
the first-stage MDAC's held charge against the source at the falling edges
of `clk` (Sampled values of the first stage, section 5). It holds with
`clk` driven through 50 ohm by a 100 ps edge, as in every bench, and a
faster edge at the pin gives a shorter delay. The code test's own
delay fit cannot resolve a few tens of picoseconds and is printed only as
`fit_delay_ps`. At fast-low-hot the code test reads 48.15 dB where the
other corners read about 50 dB. Its codes differ by one LSB from those at
tt on 16 of the 32 samples, each against the sign of the input slope, as a
sampling instant 57 ps earlier than at tt gives (codes of this CI run, read
with the functions of `scripts/post_code.py`).

Every counted window starts only once its settled check has passed. In
this CI run the largest move over a check's span was 0.57 mV, in `settle`
at slow-hot, against the 1 mV allowed, and 0.28 mV in `code` at slow-hot,
where it was 0.70 mV before the wider `cmfb1` switches and the faster
`vbref2` replica (amplifier failure notes, sections 2.9 and 5). A `code`
run at slow-hot on a 6.25 MHz sine at -6 dBFS passed its check with
0.27 mV (integration failure notes, section 2.14).

The code test over ten fixed mismatch seeds at tt (`doc/mismatch.rst`),
run outside CI on commit af9ad32, gave 1 LSB of largest error on nine seeds
and 2 LSB on seed 9, whose codes sit one or two LSB above those without
mismatch, against the 2 LSB bar, and 49.56 to 50.78 dB. The schematic
figures of the earlier datasheets were made with an earlier `ota1` and were
not repeated. Every block bench (`loop`, `loop2`,
`settle`, `front`, `startup` and `replica`) was run once at four crossings
of the specification's ranges on commit 569db85, outside CI
(`doc/crossings.rst`, section 4). Every figure there meets its row except
the stage-1 output common mode of `loop` at ss, 1.14 V, -40 C with bcs
passives, 11.23 mV against the 10 mV of the own row `cm_error`, which
stands in `signoff/pending`. Those runs took the loop gain at +0.45 V at
most, where it was at least 52.50 dB (tt, 1.14 V, 85 C). With the
full-scale points, the present `loop` deck and circuit at ss, 1.14 V,
-40 C with bcs passives, run outside CI, gave 12.23 mV of common-mode error
at +0.5 V and 11.23 mV at +0.45 V (amplifier failure notes, section 7.4).
No other crossing was run with the full-scale points on the present
circuit.

The rows of the model, the logic, the flow and the replica loops are listed
in the following table, from the same CI run. The model takes its parameters
at each corner from block runs of the extracted first stage and the
schematic leaves (`doc/model.rst`), the logic rows come from RTL simulation
in Icarus (`doc/logic.rst`) and the flow rows from the routed `adc_correct`
(`doc/flow.rst`).

| figure | limit | source | tt | slow-cold | fast-hot | fast-low-hot | slow-hot |
|---|---|---|---|---|---|---|---|
| SNDR, 4096 samples at 18.74 MHz, -0.5 dBFS, with noise (dB) | at least 46 | model | 48.73 | 48.89 | 48.66 | 48.74 | 48.74 |
| the same, five mismatch samples at tt (dB) | at least 46 | model | 48.41 to 48.67 | | | | |
| SFDR of that record (dB) | stretch, at least 55 | model | 70.27 | 67.91 | 67.33 | 68.29 | |
| 32-sample SNDR of the code record, noise off (dB) | recorded | model | 50.65 | 51.19 | 50.10 | 47.77 | 50.21 |
| model against transistors, 32-sample SNDR (dB) | goal, at most 3 | model, extracted | 0.44 | 0.98 | 0.00 | 0.38 | 0.33 |
| replica loops, phase margin (deg) | own row, at least 45 | schematic | 69.70 | 74.49 | 54.97 | 67.79 | |
| replica loops, gain margin (dB) | own row, at least 6 | schematic | 11.16 | 11.05 | 10.15 | 11.88 | |
| correction logic, failures / vectors | at most 0 / at least 1000 | RTL | 0 / 35343 | | | | |
| correction logic, unknown outputs after reset | own row, 0 | RTL | 0 | | | | |
| routed logic, setup / hold slack at slow and fast, 5% derate (ns) | at least 0 | flow | 7.423 / 0.212 | | | | |
| routed logic, DRC and antenna violations | 0 | flow | 0 | | | | |

The model's transfer deck runs at `reltol=3e-4` with a 0.2 ns largest
step, after `reltol=1e-3` let the stage-2 common mode drift 1.2 mV on one
mismatch sample (model failure notes, section 6, and section 3.1 below).

The drawn core alone is checked by `signoff/mdac1.toml`: DRC in the PDK's
KLayout deck, LVS, extraction of capacitance only and the residue settling
of the extracted core with stage 2 as load, which gave SIGNOFF PASS in the
same CI run (`doc/layout.rst`).

## 2. Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the
project, one slip a designer could make. Every one was caught in that CI run.

| fault | slip | caught by |
|---|---|---|
| `ota2_nulling_resistor` | both nulling resistors of `ota2` drawn 1.4 um long instead of 14 um | `phase_margin_stage2`, 51.65 deg at fast-hot against at least 60 |
| `flash_threshold_wiring` | the +Vref/2 network of the flash given the Cb switch gates of the middle network | `sndr` of the model, 43.16 to 43.25 dB against at least 46 |
| `logic_stage3_alignment` | stage 3 of `adc_correct` given one delay register instead of two | `logic_failures`, 20608 failures against at most 0 |
| `dummy_on_sump` | bottom plates of the two array dummies of `mdac1_core` tied to the `sump` line instead of `vss` | LVS of `mdac1_core` |

## 3. Run times

Each bench run is one ngspice run on one thread, except the flow, which uses
two. The run of `.ci/run` on a clean clone of commit 43019f5 took 4482 s of
wall time on this 8-core machine and printed 488.3 CPU-minutes for all its
children, against the aim of 3.5 hours (210 minutes). It ended in SIGNOFF
OPEN for `signoff/adc.toml`, whose only open item is the pending loop gain
at the full-scale residue, and SIGNOFF PASS for `signoff/mdac1.toml`. Most
of the rise from the 252.3 CPU-minutes of the run on commit 7273f83 is the
machine's: the `code`, `front` and `model` decks, unchanged between the two
runs, took 1310 to 1450 s, 545 to 625 s and about 410 s a run from the
start of a run to its last log line, against about 718 to 930 s, 300 s
and 196 to 278 s of CPU time a run in the earlier runs (section 3.1).
The four transients of `loop` at 13 periods, against two at 12, took 776
to 909 s a run.
The run on commit 7273f83 took 2265 s. The run before it, on commit b6882d0 with `front` at a 0.15 ns largest
step, took 2048 s and printed 223.8 CPU-minutes. Most of the drop from the
296.7 CPU-minutes of the run on commit cf9777c came from the machine, not
from the project: the `code` deck, unchanged between the two runs, took
about 718 s a run against about 930 s, and `model` 196 s against 278 s.
The aim is missed after four rounds of run-cost work, the last of which
kept no change (section 3.2), and stands in `signoff/pending`. Earlier runs printed 309.6 (commit 9657fd7), 312.6
(commit cf28279) and 303.6 CPU-minutes (commit 15e2fa8).

The model converts a 65536-sample record in 0.05 to 0.09 s of CPU time (five
repeats with the tt parameters of an earlier CI run). This is a benchmark
figure, and no test times it.

### 3.1 CPU time per run

The CPU time of one run of each bench is listed in the following table,
before the run-cost changes (commit 8fac1d2) and after them. Each figure is
the user and system time that `/usr/bin/time` gave for one `signoff sim
signoff/adc.toml BENCH --corner tt --at temp=27 -j 1`, which makes exactly
one ngspice run (`--samples 0` for `front` and `model`), on the extracted
first stage. The runs shared the machine with up to eleven others, and one
deck run twice with the same computation took 252 s and 307 s (`front`), so
only a pair of runs made side by side is compared below.

| bench | runs in CI | before (s) | after (s) | change |
|---|---|---|---|---|
| `code` | 5 | 831 | 794 | largest step 0.15 ns (879 s at 0.1 ns in the same pair) |
| `code60` | 1 | not run | 798 | none |
| `front` | 9 | 252 | 303 | none, the computation is unchanged |
| `settle` | 9 | 129 | 118 | none |
| `loop` | 5 | 181 | 169 | KLU |
| `loop2` | 8 | 310 | 193 | KLU, `reltol=3e-4`, largest step 0.2 ns, 12 periods instead of 14 (timed at 13) |
| `startup` | 5 | 202 | 140 | 600 ns instead of 700 ns, then 500 ns |
| `model` | 14 | 275 | 206 | transfer deck at `reltol=3e-4` and a largest step of 0.2 ns |

The pairs behind the last two changes ran on commit 47b01bd: `loop2` at 13
periods took 216 s at a 0.1 ns largest step and 193 s at 0.2 ns, and
`model` 239 s and 206 s. `code` at slow-hot took 884 s at 0.1 ns and 805 s
at 0.15 ns on commit 74e7802. The 600 ns `startup` took 140 s, and the
500 ns run was not timed alone.

No row, corner, sample or fault was dropped. Every loosened tolerance was
compared on the same bench and corner, and no printed figure moved by more
than a tenth of its margin. The figures that moved are listed in the
following table.

| bench, corner | change | figure | before | after | margin to the limit |
|---|---|---|---|---|---|
| `loop`, tt | KLU | settled check, zero residue (mV) | 0.889 | 0.877 | 0.111 |
| `loop2`, tt | `reltol=3e-4` | settled check (mV) | 0.035 | 0.043 | 0.965 |
| `loop2`, tt | `reltol=3e-4` | `cm_error_mv` | 4.83 | 4.81 | none on `loop2` |
| `loop2`, tt | 0.2 ns step | settled check (mV) | 0.112 | 0.027 | 0.888 |
| `loop2`, tt | 0.2 ns step | `cm_error_mv` | 4.87 | 4.80 | none on `loop2` |
| `model`, tt | `reltol=3e-4` | `sndr_db` | 48.73 | 48.74 | 2.73 |
| `model`, tt | `reltol=3e-4` | `sfdr_db` | 70.59 | 70.83 | 15.59 |
| `model`, slow-hot | `reltol=3e-4` | settled check (mV) | 0.820 | 0.811 | 0.180 |
| `model`, tt | 0.2 ns step | `sfdr_db` | 70.28 | 70.27 | 15.28 |
| `model`, tt | 0.2 ns step | settled check (mV) | 0.084 | 0.089 | 0.916 |
| `code`, tt | 0.15 ns step | settled check (mV) | 0.082 | 0.073 | 0.918 |
| `code`, slow-hot | 0.15 ns step | settled check (mV) | 0.272 | 0.279 | 0.728 |

A 0.2 ns step in `code` moved its settled check at tt from 0.167 mV to
0.266 mV, more than a tenth of its margin, and in `code60` moved the
32-sample SNDR from 48.65 to 48.67 dB and the fitted delay from 30 to
34 ps, so neither was taken. `front` with a 0.2 ns step stopped with a
time step too small, and the trapezoidal method moved the `front` aperture
delay by 2 ps, so neither was taken. In `loop` and `startup` the 0.2 ns
step saved less than the spread between runs.

The counted windows were checked for an earlier start on the settled-check
waveforms of one run per bench and corner on commit 74e7802 (tt, slow-cold,
fast-hot, fast-low-hot and, for `code`, `loop` and `settle`, slow-hot). One
period earlier the check would have moved 0.95 mV in `code` at slow-hot,
1.04 mV in `loop` at fast-hot and 1.62 mV in `settle` at slow-hot, so
those starts are kept. `loop2` moved at most 0.15 mV one period earlier and
1.06 mV two periods earlier, so it runs 12 periods. The model's transfer
run and `front` keep only the span after their start-up, and were not
checked this way.

### 3.2 Where the CPU time goes

The runs behind this section were made outside CI on commit 569db85, with
the extracted first stage, at tt unless a corner is named. They explain why
the aim is out of reach with every row, corner, sample and fault kept.

Almost all the time goes into device evaluation. `perf` on ngspice running
the model's transfer deck, cut at 250 ns, put 59% of the samples in the
evaluation of the PSP 103 model, 15% in the maths library and 6%
in its Jacobian load. Over the whole transfer deck ngspice spent 220 s of
241 s loading the matrix and 12 s factoring and solving it. The `front`
deck holds 793 MOSFETs and the `code` deck about 1900. The extracted
`mdac1_core` holds 297 of them where its schematic holds 164, because
Magic extracts each finger as a device of its own (the 20 devices of
`ota1` have 121 fingers). A run therefore costs its Newton iterations times
its devices.

Most time points fall on the clock edges. The `code` run at tt took 14173
time points over 1140 ns. The 5888 points at the 0.15 ns largest step cover
883 ns, and the rest lie within 3 ns after an edge of `clk`, 20 ps apart
on average in the first nanosecond after a falling edge, where the clock
generator, the comparators and the logic switch. In `front` 6700 of 12510
points sit at the largest step. The transfer deck rejected 24% of its time
points on truncation error. The Newton limit `itl4` at 10, 20 or 40 gave
the same 19821 iterations on the cut deck, so no point was rejected for
convergence.

Fewer runs side by side save nothing. One, two, four and eight copies of
the cut transfer deck run side by side took 122 s, 110 to 111 s, 100 to
112 s and 94 to 112 s each. Two runs of the same `code` deck on the same
day took 1010 s and 794 s, so the spread between CI runs (296.7 and 309.6
CPU-minutes for the same simulations) comes from the machine.

About 122 of the 296.7 CPU-minutes of the CI run on commit cf9777c were
spent before the counted windows, as the following table gives. Each share
is the part of a run's simulated time before its window, with CI's CPU
time per run.

| bench | runs | CPU per run in CI (s) | share before the window | CPU-minutes |
|---|---|---|---|---|
| `code` | 5 | 930 | 237.5 of 1140 ns | 16.1 |
| `code60` | 1 | 1018 | 241.7 of 845 ns | 4.9 |
| `front` | 9 | 358 | 250 of 1052 ns | 12.8 |
| `model` | 14 | 261 | 287.5 of 592.6 ns, in the transfer run (0.88 of the CPU) | 26.0 |
| `loop` | 5 | 252 | both transients, 0.9 of the CPU | 18.9 |
| `loop2` | 8 | 248 | the transient, 0.9 of the CPU | 29.8 |
| `settle` | 9 | 127 | 287.5 of 390 ns | 14.0 |

Even with no start-up at all the CI run would take about 174 CPU-minutes,
so the aim asks for every counted window to start about three periods after
power-up. A `front` run at slow-hot was started from an operating point
instead of from zero, with every node shunted by 1 Tohm, and with the CMFB
nodes tied to their replica references and the stage-1 summing nodes to
`vcmx` through switches that open 10 ps after the start. Its bias lines were
within 0.15 mV of their final levels from the fifth period, against the
seventh from zero, and its output common modes within 0.2 mV from the sixth
period, against the eighth. The stage-2 output common mode was still
471 mV off in the first period and 9.6 mV off in the third. Two
periods earlier in every bench would save about 23 CPU-minutes, which
leaves the aim out of reach, so this start was not taken.

Three further changes were timed against the same deck run beside it.
`front` at a 0.15 ns largest step took 296 s against 322 s (each the deck
of a `signoff sim` folder run directly in ngspice). At the four corners it
moved the sampled-value difference by at most 0.03 mV and the aperture
delay by at most 1.2 ps, but in the CI run on commit b6882d0 the settled
check of mismatch sample 2 moved 0.908 mV, where the 0.1 ns step gives
0.006 mV, so the step was returned to 0.1 ns. `code` without the bridges
that turn the codes into voltages took 789 s against 794 s, and was not taken. `code60` at a
0.15 ns largest step took 801 s of wall time against 858 s, but moved the
fitted delay from 30 to 34 ps, as before, and was not taken.

## 4. Use

The sign-off tool `signoff` must be installed; it is the project's sign-off.
Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed
off. Open items are listed in `signoff/pending`.

On a fresh machine, the first command installs what is missing, builds every
netlist, the layout and the logic, runs the tests and runs `signoff run` on
every configuration; the second builds and runs the tests alone.

```
bash .ci/run
make test
```

`make sim-BENCH` runs one bench at the typical corner, `make code-seeds`
runs the code test over 10 mismatch seeds (outside CI), and `make datasheet`
redraws the datasheet's plots and characteristics table from the runs of the
last `signoff run`. The model and its tests need numpy and scipy, and the
`flow` bench needs OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`) with `openroad` and `yosys`. The kit is taken from
`$PDK_ROOT` (default `/opt/pdk`).

## 5. Files

The folders of the project are listed below.

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `ota1`, `ota2`, `cmfb1`, `cmfb2`, `bias`, `bootstrap`, `clockgen`, `strongarm`, `compnet`, `decode` |
| `spice/` | levels above the leaves: `mdac1_core`, `stage`, `flash`, `adc_core` |
| `layout/` | Magic script of `mdac1_core`, EXTBlock fix-up and layout picture |
| `rtl/` | `adc_correct.sv` |
| `tb/` | self-checking testbench of `adc_correct`, its digit streams and run script |
| `flow/` | stock OpenROAD flow settings, constraints and slack report of `adc_correct` |
| `model/` | Python model of the converter, its block decks and its bench |
| `benches/` | ngspice decks of every bench and their shared includes |
| `scripts/` | measurements (`adcmeas.py`, `post_*.py`, `replica_loops.py`), datasheet plots and table |
| `tests/` | tests of the measurements; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheet, review table, design notes, layout note and failure notes |
