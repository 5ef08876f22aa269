* settle_known: residue waveforms with a known hold step and settled value

* ============================================================================
* settle_known.sp
* Known residue for the settling measurement test
* ============================================================================

* The hold starts at 100 ns from the shorted outputs, flies to FLY at
* 100.5 ns, reaches FINAL at 103 ns, holds it to 112 ns and settles to
* FINAL + DRIFT by 180 ns.

vres     residue_node 0  pwl(0 0 100n 0 100.5n FLY 103n FINAL 112n FINAL 150n 'FINAL+DRIFT' 200n 'FINAL+DRIFT')

.control
tran 0.05n 200n
let residue = v(residue_node)
let hold_start = 100n
let hold_read = 112n
let hold_settled = HOLD_SETTLED
.endc
.include ../../benches/settle_measure.inc

.end
