* startup: stages 1 and 2 with bias and clocks from a 100 ns supply ramp

* ============================================================================
* startup.sp
* Start-up of bias, clocks and the first two stages
* ============================================================================

.include ../spice/mdac1_core.spice
.include ../spice/stage.spice
.include stage1.inc

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b
+        vrefp vrefn vcm vcmx vbn vbncas vbp vbpcas vdda 0 mdac1_core

.param tclk = 25n
.param fin  = 18.75meg
.param amp  = 0.236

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

vsrcp    srcp    0  sin(0.6 {amp}  {fin} 0 0 10)
vsrcn    srcn    0  sin(0.6 {-amp} {fin} 0 0 10)
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk     clk_src clk  50

.control
set num_threads=1
tran 50p 1500n uic

* last time each quantity was away from its final value
let cm1 = abs((v(r1p)+v(r1n))/2 - 0.6)
let cm2 = abs((v(r2p)+v(r2n))/2 - 0.6)
meas tran vcmx_end find v(vcmx) at=1490n
meas tran vbn_end  find v(vbn)  at=1490n
let away_vcmx = abs(v(vcmx) - vcmx_end)
let away_vbn  = abs(v(vbn) - vbn_end)
meas tran t_cm1  when cm1=0.03 fall=last
meas tran t_cm2  when cm2=0.03 fall=last
meas tran t_vcmx when away_vcmx=0.01 fall=last
meas tran t_vbn  when away_vbn=0.01 fall=last
let latest = t_cm1
if t_cm2 > latest
  let latest = t_cm2
end
if t_vcmx > latest
  let latest = t_vcmx
end
if t_vbn > latest
  let latest = t_vbn
end
let settle_ns = latest*1e9
print settle_ns
.endc

.end
