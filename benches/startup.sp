* startup: stages 1 and 2 with bias and clocks from a 100 ns supply ramp

* ============================================================================
* startup.sp
* Start-up of bias, clocks and the first two stages
* ============================================================================

.include ../spice/stage.spice
.include stage1.inc

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda 0 mdac1_core

.param tclk = 25n

* ----------------------------------------------------------------------------
* Supplies, references and bias current ramp up together in 100 ns
* ----------------------------------------------------------------------------

vvdda    vdda      0  pwl(0 0 100n {vdd})
vvddd    vddd      0  pwl(0 0 100n {vddd})
vvrefp   vrefp_src 0  pwl(0 0 100n 0.85)
vvrefn   vrefn_src 0  pwl(0 0 100n 0.35)
vvcm     vcm_src   0  pwl(0 0 100n 0.6)
rrefp    vrefp_src vrefp  10
rrefn    vrefn_src vrefn  10
rvcm     vcm_src   vcm    10
iibias   vdda      ibias  pwl(0 0 100n 10u)

* mid-scale input, so that the settled state repeats every period
vsrcp    srcp    0  0.6
vsrcn    srcn    0  0.6
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk     clk_src clk  50

.option reltol=1e-3
.option klu

* Every corner settled by 187 ns in the CI run on commit cf28279, so the run
* stops at 500 ns, which leaves a settling time of up to 224 ns readable.
* The 250 ns before the last reading must be quiet.
.control
set num_threads=1
save vcmx vbn r1p r1n r2p r2n
tran 0.1n 500n uic
let final1 = 474n
let final2 = 462n
let quiet = 250n
.endc
.include startup_measure.inc

.end
