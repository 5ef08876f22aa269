* ============================================================================
* settled.inc
* Refuses a counted window whose bias or common modes move
* ============================================================================

* The deck sets settle_count, settle_span and, for k = 1 to settle_count, the
* waveform settle<k> and its first instant settle<k>_at. Each waveform is read
* at settle<k>_at and one span later, a whole number of steady-state periods,
* and must not move by more than 1 mV. A run that fails ends here with exit
* code 1 and prints no figure.

.control
let settle_worst = 0
let settle_worst_index = 0
let settle_end = time[length(time) - 1]
let settle_index = 1
while settle_index <= settle_count
  let settle_first = settle{$&settle_index}_at
  let settle_second = settle_first + settle_span
  if settle_second > settle_end
    echo "not settled: the run ends before settle$&settle_index is read again"
    quit 1
  end
  let settle_a = -1e30
  let settle_b = -1e30
  meas tran settle_a find settle{$&settle_index} at=$&settle_first
  meas tran settle_b find settle{$&settle_index} at=$&settle_second
  if settle_a < -1e29
    echo "not settled: settle$&settle_index cannot be read"
    quit 1
  end
  if settle_b < -1e29
    echo "not settled: settle$&settle_index cannot be read"
    quit 1
  end
  let settle_moved = abs(settle_b - settle_a)*1e3
  if settle_moved > settle_worst
    let settle_worst = settle_moved
    let settle_worst_index = settle_index
  end
  let settle_index = settle_index + 1
end
if settle_worst > 1
  echo "not settled: settle$&settle_worst_index moved $&settle_worst mV over the span"
  quit 1
end
echo "settled: largest move $&settle_worst mV (settle$&settle_worst_index)"
.endc
