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

.control
set num_threads=1
tran 0.1n 1500n uic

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

.end
