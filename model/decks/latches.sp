* latches: trip points of the fifteen comparator latches

* ============================================================================
* latches.sp
* Latch trip points from a differential staircase
* ============================================================================

.include "@header@"
.include "@netlist@"

vvddd    vddd  0  {vddd}

* Every latch sees the same staircase around the 0.11 V that its network
* leaves on the latch-side nodes, one step per decision. Each instance
* draws its own mismatch.
vinp     inp   0  pwl(@input_p@)
vinn     inn   0  pwl(@input_n@)
vlat     lat   0  pwl(@clock@)

@latches@

.control
set num_threads=1
save lat inp inn @outputs@
tran 0.05n @stop@ uic
set wr_singlescale
set wr_vecnames
wrdata latches.dat lat inp inn @outputs@
echo "latches: written"
.endc

.end
