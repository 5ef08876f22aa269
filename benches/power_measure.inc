* ============================================================================
* power_measure.inc
* Mean power of every supply, reference and bias pin
* ============================================================================

* The deck sets power_from and power_to and saves the branch currents of
* vvdda, vvddd, vvrefp, vvrefn, vvcm and the nodes vdda, vddd and ibias.
* References and vcm are counted at their source values. The bench current
* source draws its 10 uA from vdda, so that share is taken off and the pin
* is credited with the power it delivers into ibias.

.control
let psupply = -(v(vdda)*vvdda#branch + v(vddd)*vvddd#branch + 0.85*vvrefp#branch + 0.35*vvrefn#branch + 0.6*vvcm#branch) - (v(vdda) - v(ibias))*10u
let power_end = time[length(time) - 1]
if power_to > power_end
  echo "power: the record ends after the run"
  quit 1
end
if power_from >= power_to
  echo "power: the record starts after it ends"
  quit 1
end
let pmean = -1e30
meas tran pmean avg psupply from=$&power_from to=$&power_to
if pmean < -1e29
  echo "power: no mean over the record"
  quit 1
end
let power_mw = pmean*1e3
print power_mw
.endc
