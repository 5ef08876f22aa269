* ============================================================================
* startup_measure.inc
* Settling time after power-up, from a finished transient
* ============================================================================

.control
* last time each quantity was away from its final value: bias lines at any
* time, output common modes at the end of each hold
meas tran vcmx_end find v(vcmx) at=1490n
meas tran vbn_end  find v(vbn)  at=1490n
let away_vcmx = abs(v(vcmx) - vcmx_end)
let away_vbn  = abs(v(vbn) - vbn_end)
meas tran t_vcmx when away_vcmx=0.01 fall=last
meas tran t_vbn  when away_vbn=0.01 fall=last
let latest = t_vcmx
if t_vbn > latest
  let latest = t_vbn
end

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
