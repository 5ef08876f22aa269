* front: stage 1 with stage 2 as load, sampled values of the code-test sine

* ============================================================================
* front.sp
* Sampled values of the MDAC and its comparators
* ============================================================================

.include ../spice/mdac1_core.spice
.include ../spice/stage.spice
.include supplies.inc
.include stage1.inc

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b
+        vrefp vrefn vcm vcmx vbn vbncas vbp vbpcas vdda 0 mdac1_core

.param tclk = 25n
.param fin  = 18.75meg
.param amp  = 0.236

vsrcp    srcp    0  sin(0.6 {amp}  {fin} 0 0 10)
vsrcn    srcn    0  sin(0.6 {-amp} {fin} 0 0 10)
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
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
tran 0.1n 900n uic

* charge held on Cf against that on each comparator's Ca
let mdac    = (v(xmdac1.cfp) - v(xmdac1.sump)) - (v(xmdac1.cfn) - v(xmdac1.sumn))
let comphi  = (v(xmdac1.xcnh1.platep) - v(hilatp)) - (v(xmdac1.xcnh1.platen) - v(hilatn))
let complo  = (v(xmdac1.xcnl1.platep) - v(lolatp)) - (v(xmdac1.xcnl1.platen) - v(lolatn))
let residue = v(r1p) - v(r1n)
let hold    = v(ph2)
let hi      = v(d1)
let lo      = v(d0)

set wr_singlescale
set wr_vecnames
wrdata front.dat hold mdac comphi complo residue hi lo
.endc

.end
