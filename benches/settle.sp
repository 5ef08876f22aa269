* settle: stage 1 with stage 2 as load, alternating full-scale steps, last hold stretched

* ============================================================================
* settle.sp
* First residue at the end of hold against its settled value
* ============================================================================

.include ../spice/mdac1_core.spice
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

* eight periods, then the hold that starts at 187.5 ns lasts 100 ns
vclk     clk_src 0  pwl(0 0 0.1n {vddd} 12.45n {vddd} 12.55n 0
+        25n 0 25.1n {vddd} 37.45n {vddd} 37.55n 0
+        50n 0 50.1n {vddd} 62.45n {vddd} 62.55n 0
+        75n 0 75.1n {vddd} 87.45n {vddd} 87.55n 0
+        100n 0 100.1n {vddd} 112.45n {vddd} 112.55n 0
+        125n 0 125.1n {vddd} 137.45n {vddd} 137.55n 0
+        150n 0 150.1n {vddd} 162.45n {vddd} 162.55n 0
+        175n 0 175.1n {vddd} 187.45n {vddd} 187.55n 0
+        287.5n 0 287.6n {vddd})
rclk     clk_src clk  50

* Every clocked state leaves bootstrap and summing nodes floating, so no
* operating point exists: the run starts from initial conditions (uic).
.option reltol=1e-3
* start from a settled bias and common mode; the startup bench covers the
* power-up from zero
.ic v(vbn)=0.58 v(vbncas)=0.66 v(vbp)=0.61 v(vbpcas)=0.26 v(vcmx)=0.3
+ v(r1p)=0.6 v(r1n)=0.6 v(r2p)=0.6 v(r2n)=0.6 v(xmdac1.cmfb)=0.58 v(xstage2.cmfb)=0.58


.control
set num_threads=1
set xtrtol=7
tran 0.1n 290n uic
let residue = v(r1p) - v(r1n)
meas tran normal  find residue at=200n
meas tran settled find residue at=285n
let error_mv = abs(normal - settled)*1e3
print normal settled error_mv
.endc

.end
