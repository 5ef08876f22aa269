* startup_known: waveforms with a known last settling time

* ============================================================================
* startup_known.sp
* Known waveforms for the start-up measurement test
* ============================================================================

* vcmx and vbn step to their final values at T_VCMX and T_VBN; the stage-1
* and stage-2 output common modes sit 0.1 V off until T_CM1 and T_CM2

vvcmx    vcmx 0 pwl(0 0.25 T_VCMX 0.25 'T_VCMX+1n' 0.3 1500n 0.3)
vvbn     vbn  0 pwl(0 0.50 T_VBN 0.50 'T_VBN+1n' 0.58 1500n 0.58)
vr1p     r1p  0 pwl(0 0.70 T_CM1 0.70 'T_CM1+0.1n' 0.6 1500n 0.6)
vr1n     r1n  0 pwl(0 0.70 T_CM1 0.70 'T_CM1+0.1n' 0.6 1500n 0.6)
vr2p     r2p  0 pwl(0 0.70 T_CM2 0.70 'T_CM2+0.1n' 0.6 1500n 0.6)
vr2n     r2n  0 pwl(0 0.70 T_CM2 0.70 'T_CM2+0.1n' 0.6 1500n 0.6)

.control
tran 1n 1500n
let final1 = 1474n
let final2 = 1462n
let quiet = 250n
.endc
.include ../../benches/startup_measure.inc

.end
