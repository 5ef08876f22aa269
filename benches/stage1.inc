* ============================================================================
* stage1.inc
* Clocks, bias, stage-1 sub-ADC and stage 2 as load
* ============================================================================

xclk     clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b lat1 lat2 clkd ph1r ph1r_b ph2r ph2r_b vddd 0 clockgen
xbias    ibias vbn vbncas vbp vbpcas vcmx vbref1 vbref2 vdda 0 bias
xcref    vrefp vrefn cap_cmim w=57.7u l=57.7u m=1
xcvcm    vcm   0     cap_cmim w=36.46u l=36.46u m=1

xcmph1   hilatp hilatn lat1 d1 hiq_n hip hin vddd 0 strongarm
xcmpl1   lolatp lolatn lat1 d0 loq_n lop lon vddd 0 strongarm
xdec1    hip hin lop lon ph2 pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d vddd 0 decode

* route from stage 1 to stage 2, outside the drawn core
cwr1p    r1p 0 10f
cwr1n    r1n 0 10f

xstage2  r1p r1n r2p r2n r2p r2n d3 d2 ph2 ph2_b ph2e ph1 ph1_b ph2r ph2r_b lat2
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd 0 stage

* stage 3 sampling load on stage 2
cl3p     r2p 0 250f
cl3n     r2n 0 250f
