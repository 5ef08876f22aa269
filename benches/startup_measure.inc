* ============================================================================
* startup_measure.inc
* Settling time after power-up, from a finished transient
* ============================================================================

* The deck sets final1 and final2, the last stage-1 and stage-2 hold ends of
* the run, and quiet, the time that every quantity must have stayed within
* 10 mV of its final value before final1. A run whose last excursion falls
* inside that time cannot show a settled state, so it ends with exit code 1
* and prints no figure.

.control
let run_end = time[length(time) - 1]
if final1 > run_end
  echo "startup: the run ends before the last stage-1 hold"
  quit 1
end
if final2 > run_end
  echo "startup: the run ends before the last stage-2 hold"
  quit 1
end

* Every quantity is read at the end of each hold, where the stages use it.
* Clock edges kick vcmx by more than 10 mV on the drawn core, so a reading
* at any time would find the last edge of the run.
meas tran vcmx_end find v(vcmx) at=$&final1
meas tran vbn_end  find v(vbn)  at=$&final1
let latest = 0

let cm1 = (v(r1p) + v(r1n))/2
let cm2 = (v(r2p) + v(r2n))/2
meas tran cm1_end find cm1 at=$&final1
meas tran cm2_end find cm2 at=$&final2
let period = 0
let hold1_end = 24n
while hold1_end < final1 + 1n
  let hold2_end = 12n + period*25n
  meas tran cm1_now find cm1 at=$&hold1_end
  meas tran cm2_now find cm2 at=$&hold2_end
  meas tran vcmx_now find v(vcmx) at=$&hold1_end
  meas tran vbn_now  find v(vbn)  at=$&hold1_end
  if abs(vcmx_now - vcmx_end) > 0.01
    if hold1_end > latest
      let latest = hold1_end
    end
  end
  if abs(vbn_now - vbn_end) > 0.01
    if hold1_end > latest
      let latest = hold1_end
    end
  end
  if abs(cm1_now - cm1_end) > 0.01
    if hold1_end > latest
      let latest = hold1_end
    end
  end
  if abs(cm2_now - cm2_end) > 0.01
    if hold2_end > latest
      let latest = hold2_end
    end
  end
  let period = period + 1
  let hold1_end = 24n + period*25n
end
if latest > final1 - quiet
  let latest_ns = latest*1e9
  echo "startup: not settled, a quantity moved more than 10 mV at $&latest_ns ns"
  quit 1
end
let settle_ns = latest*1e9
print settle_ns
.endc
