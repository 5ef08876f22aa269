* power_known: supplies with known loads for the mean-power measurement

* ============================================================================
* power_known.sp
* Known loads for the mean-power test
* ============================================================================

* vdda feeds 1 mA and the bias source, vddd 2 mA after 300 ns, vrefp
* sources 100 uA and vrefn sinks 200 uA, vcm is idle, and ibias sits at 0.4 V.
* From 200 ns to 400 ns the pins take 1.2 + 1.2 + 0.085 - 0.07 + 0.004 mW.

vvdda    vdda   0  1.2
vvddd    vddd   0  1.2
vvrefp   vrefp  0  0.85
vvrefn   vrefn  0  0.35
vvcm     vcm    0  0.6
iload1   vdda   0  1m
iload2   vddd   0  pwl(0 0 300n 0 300.1n 2m 500n 2m)
iload3   vrefp  0  100u
iload4   0  vrefn  200u
iibias   vdda   ibias  10u
rbias    ibias  0  40k
rvcm     vcm    0  1g

.control
tran 0.1n 500n
let power_from = POWER_FROM
let power_to = POWER_TO
.endc
.include ../../benches/power_measure.inc

.end
