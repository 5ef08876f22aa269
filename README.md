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
`.ci/run` on a clean clone of commit c5e656b, with `mdac1_core` taken from its
extracted layout (capacitance only) and every other block from its schematic.
Schematic figures come from single-bench `signoff sim` runs on the schematic
netlists before the layout was put back (`code` on commit e613389, `settle`
and `loop` on the commit before it, whose change of the replica
compensation is outside the probed loop, and `front` on commit 59260e6). The
typical corner is tt, 1.2 V, 27 C. Slow-cold is ss, 1.14 V, -40 C with wcs
passives, fast-hot is ff, 1.26 V, 85 C with bcs passives, and slow-hot is ss,
1.14 V, 85 C with wcs passives.

The rows of the specification and the project's own rows are listed in the
following table. Each cell gives the schematic figure, then the extracted
figure; a dash marks a run that was not made. The aims are the project's
targets for margin and gate nothing.

| figure | limit | aim | tt | slow-cold | fast-hot | slow-hot |
|---|---|---|---|---|---|---|
| code test, largest error (LSB) | at most 2 | 1 | 0 / 1 | 0 / 1 | 1 / 1 | 1 / 1 |
| code test, 32-sample SNDR (dB) | recorded | 48 | 50.48 / 50.36 | 51.70 / 50.10 | 47.68 / 50.11 | 50.16 / 50.11 |
| code test, aperture delay (ps) | recorded | | 76 / 44 | 104 / 44 | 70 / 44 | - / 44 |
| power (mW) | at most 13, tt | under 4 | 3.37 / 3.44 | 2.99 / 3.06 | 3.75 / 3.83 | 3.02 / 3.09 |
| code test at 60 MS/s, largest error (LSB) | stretch, at most 2 | | - / 1 | | | |
| sampled-value difference (mV) | at most 25 | 15 | 2.00 / 5.64 | 4.71 / 9.69 | 0.94 / 4.16 | |
| the same, five mismatch samples at tt (mV) | at most 25 | | 2.41 to 2.83 / 5.19 to 7.94 | | | |
| stage-1 residue offset, five mismatch samples at tt (mV) | own row, at most 7.8 | | 2.28 to 6.20 / 0.74 to 5.66 | | | |
| first residue settling error (mV) | at most 3.906 | 2 at slow-hot | 0.011 / 0.045 | 0.053 / 0.178 | 0.0003 / 0.034 | 0.113 / 0.313 |
| hold step at the start of hold (V) | own row, at most 0.5 | | 0.479 / 0.503 | 0.478 / 0.511 | 0.481 / 0.504 | 0.477 / 0.501 |
| stage-1 loop gain at the worse residue point (dB) | at least 50 | 53 | 60.04 / 59.69 | 63.60 / 63.37 | 50.54 / 50.16 | 51.73 / 51.25 |
| stage-1 phase margin (deg) | at least 60 | | 84.4 / 74.7 | 85.5 / 77.0 | 76.0 / 68.5 | 88.2 / 77.1 |
| stage-1 common-mode phase margin (deg) | own row, at least 45 | | 77.4 / 76.5 | 77.9 / 75.6 | 76.6 / 76.9 | 83.4 / 82.3 |
| stage-1 output common mode against `vcm` (mV) | own row, at most 10 | | 0.40 / 5.71 | 0.30 / 7.13 | 2.63 / 2.78 | 2.61 / 8.82 |
| stages 2 and 6, phase margin (deg) | own row, at least 60 | | 79.1 / 79.1 | 88.1 / 88.1 | - / 70.0 | |
| stages 2 and 6, common-mode phase margin (deg) | own row, at least 45 | | 79.2 / 79.2 | 79.7 / 79.7 | 79.3 / 79.3 | |
| start-up from a 100 ns supply ramp (ns) | own row, at most 1000 | | - / 149 | - / 162 | - / 174 | 176 / 224 |

Every locked transistor row is met at every corner on the extracted core.
Two aims are missed. The loop gain at the peak residue is 50.16 dB at
fast-hot against the 53 dB aimed for, and an `ota1` sweep on the schematic
showed the first-stage load cascodes leaving saturation there. The
schematic's 47.68 dB of 32-sample SNDR at fast-hot is below the 48 dB aim,
while the extracted core gives 50.11 dB. The own row on the hold step is
missed on the extracted core by 1 to 11 mV, 22 to 33 mV above the schematic
at the same corner, and stays open in `signoff/pending`. The waveform
behind it has not been read yet. On the extracted core the stage-1
thresholds at slow-cold read +-90 mV against the nominal 125 mV, as the
fitted network ratio falls from 0.74 to 0.59. The code test still passes
there, and the shift is an open item.

In that CI run the start-up rows failed at 1489 ns at every corner. The
start-up measurement read `vcmx` at every instant, and on the extracted core
each clock edge kicks `vcmx` by more than 10 mV, so the last kick of the run
was taken as the settling time. The measurement now reads the bias lines at
the end of each hold, as it reads the output common modes. The fixed
measurement gave 149 ns at tt, 162 ns at slow-cold, 174 ns at fast-hot and 224 ns at slow-hot in single `startup` runs on commit 5d18ec5 on
the extracted core.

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

### 3.1 Run times

Each bench run is one ngspice run on one thread. The times below are the
wall times of the runs of that CI run, with ten runs sharing eight cores, so
they bound the CPU time from above. The whole `signoff run` of the converter
took 1773 s in that run.

| bench | seconds per run |
|---|---|
| `code` (1140 ns, whole converter and logic) | 879 to 1162 |
| `code60` | 1093 |
| `front` | 349 to 415 |
| `settle` | 126 to 145 |
| `loop` | 234 to 280 |
| `loop2` | 184 to 203 |
| `startup` | 371 to 425 |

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
