* ============================================================================
* startup_measure.inc
* Settling time after power-up, from a finished transient
* ============================================================================

.control
* Every quantity is read at the end of each hold, where the stages use it.
* Clock edges kick vcmx by more than 10 mV on the drawn core, so a reading
* at any time would find the last edge of the run.
meas tran vcmx_end find v(vcmx) at=1474n
meas tran vbn_end  find v(vbn)  at=1474n
let latest = 0

let cm1 = (v(r1p) + v(r1n))/2
let cm2 = (v(r2p) + v(r2n))/2
meas tran cm1_end find cm1 at=1474n
meas tran cm2_end find cm2 at=1462n
let period = 0
while period < 58
  let hold1_end = 24n + period*25n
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
end
let settle_ns = latest*1e9
print settle_ns
.endc
