* settled_known: waveforms that drift by known amounts over the span

* ============================================================================
* settled_known.sp
* Known drifts for the settled-state check
* ============================================================================

* Both waveforms ramp linearly from 0.6 V by DRIFT1 and DRIFT2 over 1000 ns,
* and the check reads them 800 ns apart.

vone     one  0  pwl(0 0.6 1000n '0.6+DRIFT1')
vtwo     two  0  pwl(0 0.6 1000n '0.6+DRIFT2')

.control
tran 1n 1000n
let settle_count = COUNT
let settle1 = v(one)
let settle1_at = 100n
let settle2 = v(two)
let settle2_at = 150n
let settle_span = 800n
.endc
.include ../../benches/settled.inc
.control
echo "figure = 1"
.endc

.end
