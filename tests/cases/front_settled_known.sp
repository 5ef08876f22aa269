* front settled check on known waveforms

* ============================================================================
* front_settled_known.sp
* Known waveforms for the settled check of the front bench
* ============================================================================

* Each line is its settled value plus SHAPE_<name>, a function of time that
* the test fills in.
bvbn     vbn   0  v = 0.576 + SHAPE_VBN
bvbp     vbp   0  v = 0.607 + SHAPE_VBP
bvcmx    vcmx  0  v = 0.300 + SHAPE_VCMX
br1p     r1p   0  v = 0.610 + SHAPE_CM1
br1n     r1n   0  v = 0.610 + SHAPE_CM1
br2p     r2p   0  v = 0.615 + SHAPE_CM2
br2n     r2n   0  v = 0.605 + SHAPE_CM2

.control
set num_threads=1
tran 1n 1702n
SETTLED_CHECK
.endc

.end
