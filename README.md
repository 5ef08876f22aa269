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

Extracted figures come from the `signoff run signoff/adc.toml` of one run of
`.ci/run` on a clean clone of commit cfa53b1, with `mdac1_core` taken from its
extracted layout (capacitance only) and every other block from its schematic.
Schematic figures of `settle`, `loop` and the nominal `front` come from one
`signoff sim --schematic` run of those benches on commit 9c3d415, whose
netlists are those of cfa53b1 (the leaves redrawn since then netlist the same
devices on the same nets). The other schematic figures are older single-bench
runs, made before the output short was widened and the latch clock delayed
(`code` on commit e613389, the `front` mismatch samples on commit 59260e6, and
`startup` at slow-hot as given in `doc/amplifiers.rst`). `loop2` holds no
drawn cell, so its figures are those of the CI run in both places. The
typical corner is tt, 1.2 V, 27 C. Slow-cold is ss, 1.14 V, -40 C with wcs
passives, fast-hot is ff, 1.26 V, 85 C with bcs passives, and slow-hot is ss,
1.14 V, 85 C with wcs passives.

The transistor rows of the specification and the project's own rows are
listed in the following table. Each cell gives the schematic figure, then the
extracted figure; a dash marks a run that was not made. The aims are the
project's targets for margin and gate nothing.

| figure | limit | aim | tt | slow-cold | fast-hot | slow-hot |
|---|---|---|---|---|---|---|
| code test, largest error (LSB) | at most 2 | 1 | 0 / 1 | 0 / 1 | 1 / 1 | 1 / 1 |
| code test, 32-sample SNDR (dB) | recorded | 48 | 50.48 / 50.36 | 51.70 / 50.10 | 47.68 / 50.11 | 50.16 / 50.11 |
| power (mW) | at most 13, tt | under 4 | 3.37 / 3.45 | 2.99 / 3.06 | 3.75 / 3.83 | 3.02 / 3.10 |
| code test at 60 MS/s, largest error (LSB) | stretch, at most 2 | | - / 1 | | | |
| sampled-value difference (mV) | at most 25 | 15 | 2.13 / 5.74 | 4.80 / 10.76 | 0.96 / 4.15 | |
| the same, five mismatch samples at tt (mV) | at most 25 | | 2.41 to 2.83 / 5.48 to 6.26 | | | |
| stage-1 aperture delay after the `clk` edge (ps) | recorded | | - / 39.6 | - / 20.7 | - / 21.1 | |
| stage-1 residue offset, five mismatch samples at tt (mV) | own row, at most 7.8 | | 2.28 to 6.20 / 0.86 to 3.76 | | | |
| stage-1 thresholds (mV) | recorded, nominal 125 | | 124.7 / 129.7 and -131.2 | 124.1 / 124.7 and -126.0 | 125.4 / 130.8 and -132.4 | |
| first residue settling error (mV) | at most 3.906 | 2 at slow-hot | 0.009 / 0.046 | 0.046 / 0.175 | 0.002 / 0.040 | 0.081 / 0.290 |
| hold step at the start of hold (V) | own row, at most 0.5 | | 0.459 / 0.469 | 0.459 / 0.489 | 0.455 / 0.466 | 0.454 / 0.475 |
| stage-1 loop gain at the worse residue point (dB) | at least 50 | 53 | 60.05 / 59.69 | 63.61 / 63.37 | 50.55 / 50.15 | 51.73 / 51.27 |
| stage-1 phase margin (deg) | at least 60 | | 84.1 / 74.5 | 85.2 / 76.8 | 75.7 / 68.3 | 87.9 / 76.9 |
| stage-1 common-mode phase margin (deg) | own row, at least 45 | | 77.4 / 76.5 | 77.8 / 75.5 | 76.5 / 76.9 | 83.4 / 82.2 |
| stage-1 output common mode against `vcm` (mV) | own row, at most 10 | | 0.69 / 5.72 | 0.28 / 7.16 | 2.98 / 3.26 | 2.66 / 8.40 |
| stages 2 and 6, phase margin (deg) | own row, at least 60 | | 78.9 / 78.9 | 87.9 / 87.9 | 69.9 / 69.9 | |
| stages 2 and 6, common-mode phase margin (deg) | own row, at least 45 | | 79.1 / 79.1 | 79.6 / 79.6 | 79.2 / 79.2 | |
| start-up from a 100 ns supply ramp (ns) | own row, at most 1000 | | - / 149 | - / 162 | - / 174 | 176 / 224 |

The aperture delays are not from that CI run. They come from `front` runs
with the deck of commit 53e72ba on the extracted core, which gave -17.6 ps at
ff_low_hot too. Each is fitted to the first-stage MDAC's held charge against
the source at the falling edges of `clk` (Sampled values of the first stage,
section 5). The code test's own delay fit cannot resolve a few tens of
picoseconds and is printed only as `fit_delay_ps`.

Both configurations gave SIGNOFF PASS in that CI run, and `signoff/pending`
is empty. Every locked transistor row and every own row is met at every
corner on the extracted core. Two aims are missed. The loop gain at the peak residue is
50.15 dB at fast-hot against the 53 dB aimed for, and an `ota1` sweep on the
schematic showed the first-stage load cascodes leaving saturation there. The
schematic's 47.68 dB of 32-sample SNDR at fast-hot (the older run) is below
the 48 dB aim, while the extracted core gives 50.11 dB.

The code test over ten fixed mismatch seeds at tt, on the extracted core,
gives 1 LSB of largest error on every seed and 48.93 to 50.36 dB of 32-sample
SNDR (`doc/mismatch.rst`). The block benches were also run at the corner
crossings that the specification's ranges allow, and met every row there
(`doc/crossings.rst`).

The rows of the model, the logic, the flow and the replica loops are listed
in the following table, from the same CI run. The model takes its parameters
at each corner from block runs of the extracted first stage and the
schematic leaves (`doc/model.rst`), the logic rows come from RTL simulation
in Icarus (`doc/logic.rst`) and the flow rows from the routed `adc_correct`
(`doc/flow.rst`).

| figure | limit | source | tt | slow-cold | fast-hot | slow-hot |
|---|---|---|---|---|---|---|
| SNDR, 4096 samples at 18.74 MHz, -0.5 dBFS, with noise (dB) | at least 46 | model | 48.67 | 48.81 | 48.64 | 48.69 |
| the same, five mismatch samples at tt (dB) | at least 46 | model | 48.42 to 48.62 | | | |
| SFDR of that record (dB) | stretch, at least 55 | model | 70.72 | 67.77 | 66.44 | |
| 32-sample SNDR of the code record, noise off (dB) | recorded | model | 50.65 | 51.19 | 50.10 | |
| model against transistors, 32-sample SNDR (dB) | goal, at most 3 | model, extracted | 0.29 | 1.09 | 0.01 | |
| replica loops, phase margin (deg) | own row, at least 45 | schematic | 71.55 | 76.69 | 63.35 | |
| replica loops, gain margin (dB) | own row, at least 6 | schematic | 11.99 | 12.53 | 10.71 | |
| correction logic, failures / vectors | at most 0 / at least 1000 | RTL | 0 / 35343 | | | |
| correction logic, unknown outputs after reset | own row, 0 | RTL | 0 | | | |
| routed logic, setup / hold slack at slow and fast, 5% derate (ns) | at least 0 | flow | 7.423 / 0.212 | | | |
| routed logic, DRC and antenna violations | 0 | flow | 0 | | | |

The drawn core alone is checked by `signoff/mdac1.toml`: DRC in the PDK's
KLayout deck, LVS, extraction of capacitance only and the residue settling
of the extracted core with stage 2 as load, which gave SIGNOFF PASS in the
same CI run (`doc/layout.rst`).

## 2. Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the
project, one slip a designer could make. Every one was caught in that CI run.

| fault | slip | caught by |
|---|---|---|
| `ota2_nulling_resistor` | both nulling resistors of `ota2` drawn 1.4 um long instead of 14 um | `phase_margin_stage2`, 54 deg at fast-hot against at least 60 |
| `flash_threshold_wiring` | the +Vref/2 network of the flash given the Cb switch gates of the middle network | `sndr` of the model, 43.15 to 43.21 dB against at least 46 |
| `logic_stage3_alignment` | stage 3 of `adc_correct` given one delay register instead of two | `logic_failures`, 20608 failures against at most 0 |
| `dummy_on_sump` | bottom plates of the two array dummies of `mdac1_core` tied to the `sump` line instead of `vss` | LVS of `mdac1_core` |

## 3. Run times

Each bench run is one ngspice run on one thread, except the flow, which uses
two. The times below are the wall times of the runs of that CI run, with up
to ten runs sharing eight cores, so they bound the CPU time from above. The
spec check of the converter took 1515 s and its fault check 358 s. The whole
`.ci/run` took 2027 s, 3.8 minutes over the 30 minutes aimed for.

| bench | seconds per run |
|---|---|
| `code` (1140 ns, whole converter and logic) | 775 to 880 |
| `code60` | 843 |
| `front` | 247 to 325 |
| `settle` | 85 to 121 |
| `loop` | 166 to 232 |
| `loop2` | 149 to 160 |
| `startup` | 352 to 371 |
| `replica` | 1 to 2 |
| `model` (block runs and a 4096-sample record) | 127 to 152 |
| `logic` (Icarus) | 1 |
| `flow` (stock OpenROAD flow) | 50 |

The model converts a 65536-sample record in 0.05 to 0.09 s of CPU time (five
repeats with the tt parameters of that CI run). This is a benchmark figure,
and no test times it.

### 3.1 CPU time per run

The CPU time of one run of each bench at tt is listed in the following
table, before the changes for run cost (commit 00cf64e) and after them
(commit a13dbad and later). Each figure is the user and system time that
`/usr/bin/time` gave for one `signoff sim signoff/adc.toml BENCH --corner tt
--at temp=27 -j 1`, which makes exactly one ngspice run (`--samples 0` for
`front` and `model`), on the extracted first stage. Setting up a run costs
about 2 s of that time. The runs shared the machine with up to eleven
others, and two runs of the same deck and netlist differed by up to 15%, so
a difference smaller than that is not a saving.

| bench | before (s) | after (s) | change |
|---|---|---|---|
| `code` | 1078 | 843 | KLU, second `vcmx` divider units |
| `code`, slow-hot | 1138 | 877 | the same |
| `code60` | not run | 996 | the same |
| `front` | 386 | 327 | none, the deck is unchanged |
| `settle` | 130 | 106 to 118 | KLU |
| `loop` | 257 | 256 to 263 | save list, no measurable saving |
| `loop2` | 198 | 349 | save list, and `reltol=1e-4` against integration error |
| `startup` | 455 | 179 to 270 | 700 ns instead of 1500 ns, save list, KLU |
| `startup`, slow-hot | 462 | 174 to 199 | the same |
| `model` | 176 | 184 | none, its block decks already use KLU and save lists |
| `replica` | 4 | 5 | none |

The slow-hot `code` runs also wrote the bias lines, which the CI deck does
not. A CI run at four corners makes six `code` runs (four corners,
slow-hot and `code60`), nine of `front` (four corners and five mismatch
samples), nine of `settle` (five in `signoff/adc.toml` and four in
`signoff/mdac1.toml`), five of `loop` and of `startup`, eight of `loop2`
(four corners and the planted fault) and about fifteen of `model` (five
corners, five samples and the planted fault), besides about 400 s for the
build, the layout checks, the flow and the tests. With the tt figures above
for every corner, and that of `code` for `code60` before the change, this
sums to about 322 CPU-minutes before and 290 after, against the 210
CPU-minutes aimed for, so the aim is missed by about 80 CPU-minutes.
`code`, `front` and `model` take 62% of the sum. `.ci/run` prints the CPU
time of all its children as its last line.

A `code` run at tt with a largest time step of 0.2 ns instead of 0.1 ns
took 753 s against 843 s and printed the same figures to 0.1 uW of power.
Its settled check moved from 0.27 mV to 0.15 mV, more than a tenth of its
0.73 mV margin to the 1 mV limit, so the 0.1 ns step is kept.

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
