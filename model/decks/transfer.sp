* transfer: stage 1 (drawn core) and stage 2, residues at the end of hold

* ============================================================================
* transfer.sp
* Stage-1 and stage-2 residues for a set of held inputs
* ============================================================================

.include "@header@"
.include "@netlist@"
.include "@root@/spice/stage.spice"
.include "@root@/benches/supplies.inc"
.include "@root@/benches/stage1.inc"

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda 0 mdac1_core

* ----------------------------------------------------------------------------
* Held inputs and clock through 50 ohm
* ----------------------------------------------------------------------------

* Each input is moved while stage 1 holds, so it is flat while stage 1
* tracks, except the ramp sample, which crosses its level at the sampling
* edge with the code sine's peak slope. The last two holds of stage 1, and
* the stage-2 holds after them, are stretched to give settled values.
vsrcp    srcp    0  pwl(@source_p@)
vsrcn    srcn    0  pwl(@source_n@)
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pwl(@clock@)
rclk     clk_src clk  50

* Clocked states leave bootstrap and summing nodes floating, so there is no
* operating point and the run is a power-up from zero (uic). reltol=1e-3
* left a 1.2 mV stage-2 common-mode drift over the settled span on one
* mismatch sample. On that sample 3e-4 kept both stage common modes within
* 0.03 mV of a run at the configuration's 1e-4, with a quarter fewer
* iterations.
.option klu
.option reltol=3e-4

.control
set num_threads=1
set xtrtol=7
save clk_src srcp srcn r1p r1n r2p r2n d0 d1 d2 d3 vbn vbp vcmx vbref1 vbref2
* A 0.2 ns largest step cut the CPU time by a seventh at tt and moved no
* model figure by more than 0.01 dB.
tran 0.1n @stop@ @from@ 0.2n uic

* the input is constant during start-up, so every period repeats
let settle_count = 7
let settle_span = 100n
let settle1 = v(vbn)
let settle2 = v(vbp)
let settle3 = v(vcmx)
let settle4 = v(vbref1)
let settle5 = v(vbref2)
let settle1_at = @level_at@
let settle2_at = @level_at@
let settle3_at = @level_at@
let settle4_at = @level_at@
let settle5_at = @level_at@
let settle6 = (v(r1p) + v(r1n))/2
let settle6_at = @stage1_at@
let settle7 = (v(r2p) + v(r2n))/2
let settle7_at = @stage2_at@
.endc
.include "@root@/benches/settled.inc"

.control
set wr_singlescale
set wr_vecnames
wrdata transfer.dat clk_src srcp srcn r1p r1n r2p r2n d0 d1 d2 d3
echo "transfer: written"
.endc

.end
