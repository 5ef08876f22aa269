* settle: stage 1 with stage 2 as load, alternating full-scale steps, last hold stretched

* ============================================================================
* settle.sp
* First residue at the end of hold against its settled value
* ============================================================================

.include ../spice/stage.spice
.include supplies.inc
.include stage1.inc

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda 0 mdac1_core

* +-0.944 of full scale, alternating every sample, 1 ns edges
vsrcp    srcp    0  pulse(0.364 0.836 0 1n 1n 24n 50n)
vsrcn    srcn    0  pulse(0.836 0.364 0 1n 1n 24n 50n)
rinp     srcp    inp  50
rinn     srcn    inn  50

* Twelve periods from power-up, then the hold that starts at 287.5 ns lasts
* 100 ns. Its sample is negative, as is every second one before it.
vclk     clk_src 0  pwl(0 0 0.1n {vddd} 12.45n {vddd} 12.55n 0
+        25n 0 25.1n {vddd} 37.45n {vddd} 37.55n 0
+        50n 0 50.1n {vddd} 62.45n {vddd} 62.55n 0
+        75n 0 75.1n {vddd} 87.45n {vddd} 87.55n 0
+        100n 0 100.1n {vddd} 112.45n {vddd} 112.55n 0
+        125n 0 125.1n {vddd} 137.45n {vddd} 137.55n 0
+        150n 0 150.1n {vddd} 162.45n {vddd} 162.55n 0
+        175n 0 175.1n {vddd} 187.45n {vddd} 187.55n 0
+        200n 0 200.1n {vddd} 212.45n {vddd} 212.55n 0
+        225n 0 225.1n {vddd} 237.45n {vddd} 237.55n 0
+        250n 0 250.1n {vddd} 262.45n {vddd} 262.55n 0
+        275n 0 275.1n {vddd} 287.45n {vddd} 287.55n 0
+        387.5n 0 387.6n {vddd})
rclk     clk_src clk  50

* Every clocked state leaves bootstrap and summing nodes floating, so no
* operating point exists: the run powers up from zero (uic).
.option reltol=1e-3
.option klu

.control
set num_threads=1
set xtrtol=7
save r1p r1n r2p r2n vbn vbp vcmx vbref1 vbref2
tran 0.1n 390n uic

* bias and stage outputs, each read twice two input periods apart
let settle_count = 7
let settle_span = 100n
let settle1 = v(vbn)
let settle1_at = 187.5n
let settle2 = v(vbp)
let settle2_at = 187.5n
let settle3 = v(vcmx)
let settle3_at = 187.5n
let settle4 = v(vbref1)
let settle4_at = 187.5n
let settle5 = v(vbref2)
let settle5_at = 187.5n
let settle6 = (v(r1p) + v(r1n))/2
let settle6_at = 174.5n
let settle7 = (v(r2p) + v(r2n))/2
let settle7_at = 187n
.endc
.include settled.inc

.control
let residue = v(r1p) - v(r1n)
let hold_start = 287.5n
let hold_read = 300n
let hold_settled = 385n

* record and stretched hold, for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata settle.dat residue
.endc
.include settle_measure.inc

.end
