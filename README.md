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
`.ci/run` on a clean clone of commit cf28279, with `mdac1_core` taken from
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
| code test, 32-sample SNDR (dB) | recorded | 48 | 50.36 | 50.10 | 50.10 | 48.09 | 50.11 |
| power (mW) | at most 13, tt | under 4 | 3.33 | | | | |
| code test at 60 MS/s, largest error (LSB) | stretch, at most 2 | | 1 | | | | |
| sampled-value difference (mV) | at most 25 | 15 | 5.75 | 10.77 | 4.17 | 4.87 | |
| the same, five mismatch samples at tt (mV) | at most 25 | | 5.20 to 7.22 | | | | |
| stage-1 aperture delay after the `clk` edge (ps) | recorded | | 40.7 | 21.3 | 22.3 | -16.4 | |
| stage-1 residue offset, five mismatch samples at tt (mV) | own row, at most 7.8 | | 1.04 to 4.19 | | | | |
| first residue settling error (mV) | at most 3.906 | 2 at slow-hot | 0.031 | 0.125 | 0.037 | 0.179 | 0.344 |
| hold step at the start of hold (V) | own row, at most 0.5 | | 0.471 | 0.493 | 0.466 | 0.466 | |
| stage-1 loop gain at the worse residue point (dB) | at least 50 | 53 | 62.35 | 65.50 | 53.96 | **48.16** | 56.13 |
| stage-1 phase margin (deg) | at least 60 | | 73.15 | 75.00 | 68.68 | 76.52 | 75.26 |
| stage-1 common-mode phase margin (deg) | own row, at least 45 | | 72.19 | 74.43 | 70.43 | 74.30 | |
| stage-1 output common mode against `vcm` (mV) | own row, at most 10 | | 5.98 | 6.77 | 2.80 | 4.56 | |
| stages 2 and 6, phase margin (deg) | own row, at least 60 | | 77.04 | 86.96 | 66.82 | 78.21 | |
| stages 2 and 6, common-mode phase margin (deg) | own row, at least 45 | | 80.34 | 80.82 | 80.38 | 81.47 | |
| start-up from a 100 ns supply ramp (ns) | own row, at most 1000 | | 149 | 137 | 187 | 174 | 174 |

One locked row is missed. The stage-1 loop gain at fast-low-hot is
48.16 dB against 50 dB, up from 45.22 dB with the earlier `ota1`, and
stands in `signoff/pending` with its two recorded attempts (amplifier
failure notes, section 4). Every other transistor row and own row is met
at every corner where it runs. The aperture delay is fitted to the
first-stage MDAC's held charge against the source at the falling edges of
`clk` (Sampled values of the first stage, section 5). The code test's own
delay fit cannot resolve a few tens of picoseconds and is printed only as
`fit_delay_ps`.

The code test over ten fixed mismatch seeds at tt (`doc/mismatch.rst`) and
the schematic figures of the earlier datasheets were made with the earlier
`ota1` and were not repeated. The block benches were run once more at four
crossings of the specification's ranges (`doc/crossings.rst`). There every
figure meets its row, except that `loop` at tt, 1.14 V, 85 C gave no figure
because its settled check refused the run, which is listed in
`signoff/pending`.

The rows of the model, the logic, the flow and the replica loops are listed
in the following table, from the same CI run. The model takes its parameters
at each corner from block runs of the extracted first stage and the
schematic leaves (`doc/model.rst`), the logic rows come from RTL simulation
in Icarus (`doc/logic.rst`) and the flow rows from the routed `adc_correct`
(`doc/flow.rst`).

| figure | limit | source | tt | slow-cold | fast-hot | fast-low-hot | slow-hot |
|---|---|---|---|---|---|---|---|
| SNDR, 4096 samples at 18.74 MHz, -0.5 dBFS, with noise (dB) | at least 46 | model | 48.75 | 48.90 | 48.68 | 48.70 | 48.72 |
| the same, five mismatch samples at tt (dB) | at least 46 | model | 48.43 to 48.58, see below | | | | |
| SFDR of that record (dB) | stretch, at least 55 | model | 70.64 | 67.73 | 67.12 | 65.36 | |
| 32-sample SNDR of the code record, noise off (dB) | recorded | model | 50.65 | 51.19 | 50.10 | 47.77 | 50.21 |
| model against transistors, 32-sample SNDR (dB) | goal, at most 3 | model, extracted | 0.29 | 1.09 | 0.00 | 0.32 | 0.10 |
| replica loops, phase margin (deg) | own row, at least 45 | schematic | 73.25 | 78.08 | 64.03 | 71.57 | |
| replica loops, gain margin (dB) | own row, at least 6 | schematic | 12.26 | 12.13 | 11.26 | 13.24 | |
| correction logic, failures / vectors | at most 0 / at least 1000 | RTL | 0 / 35343 | | | | |
| correction logic, unknown outputs after reset | own row, 0 | RTL | 0 | | | | |
| routed logic, setup / hold slack at slow and fast, 5% derate (ns) | at least 0 | flow | 7.423 / 0.212 | | | | |
| routed logic, DRC and antenna violations | 0 | flow | 0 | | | | |

In that CI run the model's block run of mismatch sample 5 was refused by
its settled check. The stage-2 output common mode drifted 1.2 mV over the
settled span at `reltol=1e-3`, and a rerun of the same deck at `reltol=1e-4`
held it within 0.08 mV, so the transfer deck of the model was set to
1e-4 (model failure notes, section 6), and later to 3e-4 (section 3.1).
One `signoff sim` of `model` at the
five corner points and the five samples on commit 4745d4f then gave every
run a figure: SNDR with noise 48.43 to 48.58 dB over the five samples at tt
and 48.68 to 48.88 dB at the corners (48.72 dB at slow-hot), and
32-sample SNDR of 50.65, 50.82, 50.10, 47.77 and 50.21 dB at tt,
slow-cold, fast-hot, fast-low-hot and slow-hot, within 0.72 dB of the
transistors. Its ten runs took 3619 s of CPU, about 362 s each.

The drawn core alone is checked by `signoff/mdac1.toml`: DRC in the PDK's
KLayout deck, LVS, extraction of capacitance only and the residue settling
of the extracted core with stage 2 as load, which gave SIGNOFF PASS in the
same CI run (`doc/layout.rst`).

## 2. Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the
project, one slip a designer could make. Every one was caught in that CI run.

| fault | slip | caught by |
|---|---|---|
| `ota2_nulling_resistor` | both nulling resistors of `ota2` drawn 1.4 um long instead of 14 um | `phase_margin_stage2`, 51.66 deg at fast-hot against at least 60 |
| `flash_threshold_wiring` | the +Vref/2 network of the flash given the Cb switch gates of the middle network | `sndr` of the model, 43.12 to 43.25 dB against at least 46 |
| `logic_stage3_alignment` | stage 3 of `adc_correct` given one delay register instead of two | `logic_failures`, 20608 failures against at most 0 |
| `dummy_on_sump` | bottom plates of the two array dummies of `mdac1_core` tied to the `sump` line instead of `vss` | LVS of `mdac1_core` |

## 3. Run times

Each bench run is one ngspice run on one thread, except the flow, which uses
two. The run of `.ci/run` on a clean clone of commit cf28279 took 3095 s of
wall time on this 8-core machine. The spec check of the converter took
2095 s and its fault check 796 s. The CPU time of every child that
`.ci/run` printed at its end was 312.6 minutes, against the aim of
3.5 hours (210 minutes), so the aim is missed and stands in
`signoff/pending`. On a 2-core machine that CPU time would need about
160 minutes, past the 120 minutes of one CI run. The model's transfer deck
was set to `reltol=1e-4` after that run (section 1). A second clean-clone run of
`.ci/run`, on commit 15e2fa8, took 2823 s of wall time and printed
303.6 CPU-minutes, with `signoff/adc.toml` ending in SIGNOFF OPEN (the
pending loop-gain row) and `signoff/mdac1.toml` in SIGNOFF PASS.

The model converts a 65536-sample record in 0.05 to 0.09 s of CPU time (five
repeats with the tt parameters of an earlier CI run). This is a benchmark
figure, and no test times it.

### 3.1 CPU time per run

The CPU time of one run of each bench at tt is listed in the following
table, before the latest changes for run cost (commit 8fac1d2) and after
them. Each figure is the user and system time that `/usr/bin/time` gave for
one `signoff sim signoff/adc.toml BENCH --corner tt --at temp=27 -j 1`,
which makes exactly one ngspice run (`--samples 0` for `front` and `model`),
on the extracted first stage. The runs shared the machine with up to eleven
others, and one deck run twice with the same computation took 252 s and
307 s (`front`), so the count of transient iterations that ngspice's
`rusage` prints is given where a run wrote it. That count does not depend
on the load.

| bench | runs in CI | before (s) | after (s) | transient iterations | change |
|---|---|---|---|---|---|
| `code` | 5 | 831 | 863 | 68860, unchanged | record start as one parameter |
| `code60` | 1 | not run | 829 | not written | the same |
| `front` | 9 | 252 | 307 | not written | the same |
| `settle` | 9 | 129 | not run | not written | none |
| `loop` | 5 | 181 | 166 | not written | KLU, warm-up as one period count |
| `loop2` | 8 | 310 | 330 | 46455 to 32251 | `reltol=3e-4`, KLU, 13 periods instead of 14 |
| `startup` | 5 | 202 | 149 | not written | 600 ns instead of 700 ns |
| `model` | 14 | 275 | 219 | 64276 to 47064 | transfer deck at `reltol=3e-4` |
| `model`, slow-hot | | 250 | 182 | 63800 to 45893 | the same |

The `loop2` iterations were counted on 14 periods with KLU at both
settings, and that pair took 353 s and 205 s. The 330 s of the committed
deck came from a run on a more loaded machine. The `model` iterations at tt
were counted on mismatch sample 5 rerun alone. In `loop2` the eight
operating points of the loop probes took 13 s to 74 s of a run, with
gmin-stepping iteration counts that changed from one setting to the next.

Every printed figure of `code`, `code60`, `front` and `startup` and the
loop gains and phase margins of `loop` and `loop2` came out unchanged. The
figures that moved are listed in the following table. Each loosened
`reltol` moved every figure by less than a tenth of its margin, and the
planted `ota2_nulling_resistor` fault at fast-hot with the new `loop2` still
gave 51.66 deg against at least 60.

| bench, corner | figure | before | after | margin to the limit |
|---|---|---|---|---|
| `loop`, tt | settled check, zero residue (mV) | 0.889 | 0.877 | 0.111 |
| `loop2`, tt | settled check (mV) | 0.035 | 0.043 | 0.965 |
| `loop2`, tt | `cm_error_mv` | 4.83 | 4.81 | none on `loop2` |
| `model`, tt | `sndr_db` | 48.73 | 48.74 | 2.73 |
| `model`, tt | `sfdr_db` | 70.59 | 70.83 | 15.59 |
| `model`, tt | settled check (mV) | 0.073 | 0.070 | 0.927 |
| `model`, slow-hot | `sfdr_db` | 66.56 | 66.64 | 11.56 |
| `model`, slow-hot | settled check (mV) | 0.820 | 0.811 | 0.180 |

The `loop` check moved with KLU alone, which loosens no tolerance. Its
0.11 mV margin at tt is the cmfb1-paced start-up of `signoff/pending`.

The committed `loop2` and `model` were also run once at slow-cold, fast-hot
and fast-low-hot (commit 725d57d). `loop2` gave phase margins of 86.96,
66.83 and 78.21 deg and common-mode phase margins of 80.82, 80.38 and
81.47 deg, with settled checks of 0.020 to 0.145 mV. `model` gave SNDR of
48.89, 48.69 and 48.68 dB and 32-sample SNDR of 51.19, 50.10 and 47.77 dB,
with settled checks of 0.149 to 0.232 mV. Each is within 0.02 dB or 0.01 deg
of the CI run on commit cf28279 in section 1.

With the tt times above for every corner, the after time of `code` for
`code60`, 220 s for `loop2` (the 310 s of the old deck with its transient,
about 250 s, cut by the iteration ratio and by one period) and about
7 minutes for the build, the layout checks, the flow and the tests, a CI
run sums to about 285 CPU-minutes before and 254 after. Scaled to the
303.6 CPU-minutes of the last CI run, that is about 271 CPU-minutes, so the
210-minute aim is missed by about 60 minutes, and the 190-minute target by
about 80. `code` and `code60` then take 83 minutes of the sum, `model` 51,
`front` 38 and `loop2` 29.

The start of the counted window is one value in each deck: `record_start`
in `code`, `code60` and `front`, `periods` in `loop` and `loop2` and
`WARMUP_PERIODS` in the model's block runs. At tt the `code` check would
pass one period earlier with 0.30 mV, but at slow-hot it passes with 0.70 mV
at the present start, and the transfer run with 0.82 mV, so no start was
moved except that of `loop2`. If the stage common modes and `vcmx` settled
within 100 ns, the decks could take the starts in the following table. At
tt `vcmx` still moves 1.2 mV over the `code` span read from 162.5 ns.

| deck | value now | run now (ns) | value then | run then (ns) |
|---|---|---|---|---|
| `code` | `record_start = 237.5n` | 1140 | `112.5n` | 1015 |
| `code60` | `record_start = 241.667n` | 845 | `108.333n` | 711.7 |
| `front` | `record_start = 250n` | 1052 | `125n` | 927 |
| `loop` | `periods = 12` | 297.5 | 10 | 247.5 |
| `loop2` | `periods = 13` | 335 | 9 | 235 |
| model transfer | `WARMUP_PERIODS = 11` | 592.6 | 9 | 542.6 |

A `code` run at tt with a largest time step of 0.2 ns instead of 0.1 ns
took 753 s against 843 s (commit a13dbad) and printed the same figures to
0.1 uW of power. Its settled check moved from 0.27 mV to 0.15 mV, more than
a tenth of its 0.73 mV margin to the 1 mV limit, so the 0.1 ns step is kept.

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
