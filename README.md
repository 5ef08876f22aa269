# acastage

acastage is an 8-bit, 40 MS/s pipelined ADC for the baseband receive path of a
radio chip on IHP SG13G2, designed at transistor level for a 1.2 V supply. Full
scale is 1 V peak-to-peak differential around 0.6 V, driven from a 50 ohm
source. The input is sampled directly on the first-stage MDAC, with no
front-end sample-and-hold. The first-stage comparators sample through copies of
the MDAC's switches, on the MDAC's own bootstrapped gates and early-phase line,
so that both sample the same instant. The first-stage core is drawn in Magic,
and every converter bench simulates its extracted netlist.

## 1. Block diagram

```
 inp,inn ─50Ω─┬─[stage 1: mdac1_core (drawn) + 2 strongarm + decode]─[stage 2]─ … ─[stage 6]─[flash]
              │    (comparator networks on the MDAC's bootstrapped gates)
 clk ─[clockgen: ph1, ph2, early phases, reset phases, lat1, lat2, clkd]──► every stage
 ibias ─[bias: cascoded mirrors, vcmx, replica CMFB references]──► every OTA and comparator
 15 raw digits ─[adc_correct (SystemVerilog): alignment, redundant-digit addition]─► code[7:0]
```

Six 1.5-bit stages and a 2-bit flash give 15 raw digits. Odd stages and the
flash sample while `clk` is high, and even stages sample while it is low. Each
MDAC is a flip-around `cap_cmim` array with a two-stage Miller OTA and
switched-capacitor common-mode feedback. Every switch on a mid-rail node is an
NMOS on a bootstrapped gate. While a stage samples, its OTA outputs and the
outputs of the OTA's first stage are shorted on a reset phase, which is
released only after the hold's feedback switches have closed, so every hold
starts from zero. The CMFB reference of each amplifier comes from a replica
half-amplifier in the bias cell.

## 2. Pins

The converter core `adc_core` has the following pins.

| pin | level | function |
|---|---|---|
| `inp`, `inn` | 0.6 V common mode, 0.25 V peak each side at full scale | analog input |
| `clk` | 40 MHz, 50% duty | sampling clock |
| `vrefp`, `vrefn` | 0.85 V, 0.35 V | references, 5 pF on chip between them |
| `vcm` | 0.6 V | output common mode, 2 pF on chip |
| `ibias` | 10 uA into the pin | bias current |
| `vdda`, `vddd` | 1.2 V (1.14 to 1.26 V) | analog and digital supplies |
| `d0` to `d14` | 0 / `vddd` | raw digits, held until the next decision |
| `clkd` | 0 / `vddd` | buffered clock for `adc_correct` |

Stage s gives `d(2s-2)` (input above -Vref/4) and `d(2s-1)` (above +Vref/4).
The flash gives `d12`, `d13` and `d14` (above -Vref/2, 0 and +Vref/2).
`adc_correct` registers odd stages and the flash on the rising edge of `clkd`
and even stages on its falling edge, in the middle of their valid windows, and
delivers the code of a sample five clock periods after its sampling edge.

## 3. Results

Extracted figures come from the `signoff run signoff/adc.toml` of one run of
`.ci/run` on a clean clone of commit 9c3d415, with `mdac1_core` taken from its
extracted layout (capacitance only) and every other block from its schematic.
Schematic figures of `settle`, `loop` and the nominal `front` come from one
`signoff sim --schematic` run of those benches on the same commit. The other
schematic figures are older single-bench runs, made before the output short
was widened and the latch clock delayed (`code` on commit e613389, the `front`
mismatch samples on commit 59260e6, and `startup` at slow-hot as given in
`doc/amplifiers.rst`). `loop2` holds no drawn cell, so its figures are those of
the CI run in both places. The typical corner is tt, 1.2 V, 27 C. Slow-cold is ss, 1.14 V,
-40 C with wcs passives, fast-hot is ff, 1.26 V, 85 C with bcs passives, and
slow-hot is ss, 1.14 V, 85 C with wcs passives.

The rows of the specification and the project's own rows are listed in the
following table. Each cell gives the schematic figure, then the extracted
figure; a dash marks a run that was not made. The aims are the project's
targets for margin and gate nothing.

| figure | limit | aim | tt | slow-cold | fast-hot | slow-hot |
|---|---|---|---|---|---|---|
| code test, largest error (LSB) | at most 2 | 1 | 0 / 1 | 0 / 1 | 1 / 1 | 1 / 1 |
| code test, 32-sample SNDR (dB) | recorded | 48 | 50.48 / 50.36 | 51.70 / 50.10 | 47.68 / 50.11 | 50.16 / 50.11 |
| code test, aperture delay (ps) | recorded | | 76 / 44 | 104 / 44 | 70 / 44 | - / 44 |
| power (mW) | at most 13, tt | under 4 | 3.37 / 3.45 | 2.99 / 3.06 | 3.75 / 3.83 | 3.02 / 3.10 |
| code test at 60 MS/s, largest error (LSB) | stretch, at most 2 | | - / 1 | | | |
| sampled-value difference (mV) | at most 25 | 15 | 2.13 / 5.74 | 4.80 / 10.76 | 0.96 / 4.15 | |
| the same, five mismatch samples at tt (mV) | at most 25 | | 2.41 to 2.83 / 5.47 to 6.26 | | | |
| stage-1 residue offset, five mismatch samples at tt (mV) | own row, at most 7.8 | | 2.28 to 6.20 / 0.85 to 3.78 | | | |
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

Every locked transistor row and every own row is met at every corner on the
extracted core. Two aims are missed. The loop gain at the peak residue is
50.15 dB at fast-hot against the 53 dB aimed for, and an `ota1` sweep on the
schematic showed the first-stage load cascodes leaving saturation there. The
schematic's 47.68 dB of 32-sample SNDR at fast-hot (the older run) is below
the 48 dB aim, while the extracted core gives 50.11 dB.

Two faults of the first extracted runs were mended in this round. The
hold step was 0.501 to 0.511 V, because the stage-2 array still holds its
previous sample when it starts to sample the first-stage outputs. A wider
output short now holds that kick down (`doc/failures_integration.rst`, note
1.2). The stage-1 thresholds were 28% low at slow-cold, because the latch
fired before the threshold flips had landed through their extracted wiring.
The latch clock now fires 0.3 ns later (`doc/failures_comparators.rst`,
note 7).

The code test over ten fixed mismatch seeds at tt, on the extracted core,
gives 1 LSB of largest error on every seed and 48.93 to 50.36 dB of 32-sample
SNDR (`doc/mismatch.rst`). The block benches were also run at the corner
crossings that the specification's ranges allow, and met every row there
(`doc/crossings.rst`).

The code test of the whole converter at the typical corner, on the extracted
core, is shown below (made by `scripts/plot_datasheet.py` from the `code`
run at tt of that CI run).

![code test](doc/code_tt.png)

The first-stage loop gain in hold at the peak residue point, on the
extracted core, is shown below (made by `scripts/plot_datasheet.py` from the
`loop` run at tt of that CI run).

![loop gain](doc/loop_tt.png)

The power shares of the blocks at tt, on the schematic, are given in
`doc/amplifiers.rst`. The stage-1 MDAC takes 0.73 mW, each later stage
0.37 mW, the bias with its replicas 0.61 mW and the clock generator 0.15 mW.

### 3.1 Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the
project. Both were caught in that CI run.

| fault | slip | caught by |
|---|---|---|
| `ota2_nulling_resistor` | both nulling resistors of `ota2` drawn 1.4 um long instead of 14 um | `phase_margin_stage2`, 54.01 deg at fast-hot against at least 60 |
| `dummy_on_sump` | bottom plates of the two array dummies of `mdac1_core` tied to the `sump` line instead of `vss` | LVS of `mdac1_core` |

### 3.2 Run times

Each bench run is one ngspice run on one thread. The times below are the
wall times of the runs of that CI run, with up to ten runs sharing eight
cores, so they bound the CPU time from above. The spec check of the
converter took 1615 s and its fault check 150 s. The whole `.ci/run` took
1884 s, 84 s over the 30 minutes aimed for.

| bench | seconds per run |
|---|---|
| `code` (1140 ns, whole converter and logic) | 841 to 991 |
| `code60` | 962 |
| `front` | 322 to 363 |
| `settle` | 94 to 102 |
| `loop` | 199 to 222 |
| `loop2` | 168 to 175 |
| `startup` | 384 to 435 |

## 4. Layout of the first-stage core

`mdac1_core` is drawn by one Magic script (`layout/mdac1_core.tcl`) with the
PDK's own device generators. It holds the flip-around array with dummies in a
common-centroid row, its sampling, feedback and DAC switches, the five
bootstrapped gate drives, the four comparator sampling networks on the MDAC's
early-phase line, `ota1` with a common-centroid input pair, `cmfb1` and the
output short. The core measures 222.7 um by 142.4 um. The picture below is
made by `layout/plot_layout.py` from the GDS that `make layout` writes.

![mdac1_core layout](doc/mdac1_layout.png)

`signoff/mdac1.toml` checks the drawn core alone: DRC in the PDK's KLayout
deck, LVS against `spice/mdac1_core.spice` with its leaves, extraction of
capacitance only, and the residue settling of the extracted core with stage 2
as load. The floorplan, the shields that extraction called for and the
results are described in `doc/layout.rst`.

## 5. Use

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

`make sim-BENCH` runs one bench at the typical corner, and `make code-seeds`
runs the code test over 10 mismatch seeds (outside CI). The kit is taken from
`$PDK_ROOT` (default `/opt/pdk`).

## 6. Files

The folders of the project are listed below.

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `ota1`, `ota2`, `cmfb1`, `cmfb2`, `bias`, `bootstrap`, `clockgen`, `strongarm`, `compnet`, `decode` |
| `spice/` | levels above the leaves: `mdac1_core`, `stage`, `flash`, `adc_core` |
| `layout/` | Magic script of `mdac1_core`, EXTBlock fix-up and layout picture |
| `rtl/` | `adc_correct.sv` |
| `benches/` | ngspice decks of every bench and their shared includes |
| `scripts/` | measurements (`adcmeas.py`, `post_*.py`) and plots |
| `tests/` | tests of the measurements; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | review table, design notes, layout note and failure notes |
