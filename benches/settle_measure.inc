* ============================================================================
* settle_measure.inc
* Residue error and hold step of the counted hold
* ============================================================================

* The deck sets the waveform residue and the instants hold_start (the clock
* edge that starts the counted hold), hold_read (its normal end) and
* hold_settled (late in the stretched hold).

.control
let settle_end = time[length(time) - 1]
if hold_settled > settle_end
  echo "settle: the settled residue cannot be read"
  quit 1
end
let normal = -1e30
let settled = -1e30
meas tran normal  find residue at=$&hold_read
meas tran settled find residue at=$&hold_settled
if normal < -1e29
  echo "settle: the residue cannot be read at the end of hold"
  quit 1
end
if settled < -1e29
  echo "settle: the settled residue cannot be read"
  quit 1
end

* largest distance from the value at the end of hold, over the whole hold
let step_size = abs(residue - normal)
let step_max = -1e30
meas tran step_max max step_size from=$&hold_start to=$&hold_read
if step_max < -1e29
  echo "settle: no hold step over the counted hold"
  quit 1
end
let hold_step_v = step_max

let error_mv = abs(normal - settled)*1e3
print error_mv hold_step_v
.endc
