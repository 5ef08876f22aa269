* ============================================================================
* adc_core.spice
* Analog core of the 8-bit pipelined converter
* ============================================================================

* Digits: stage s gives d(2s-2) above -Vref/4 and d(2s-1) above +Vref/4;
* the flash gives d12, d13, d14 above -Vref/2, 0 and +Vref/2.

.subckt adc_core inp inn clk vrefp vrefn vcm ibias vdda vddd vss
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 clkd

* ----------------------------------------------------------------------------
* Clocks, bias and decoupling
* ----------------------------------------------------------------------------

xclk     clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b lat1 lat2 clkd ph1r ph1r_b ph2r ph2r_b vddd vss clockgen
xbias    ibias vbn vbncas vbp vbpcas vcmx vbref1 vbref2 vdda vss bias

* reference and common-mode decoupling, 5 pF and 2 pF
xcref    vrefp vrefn cap_cmim w=57.7u l=57.7u m=1
xcvcm    vcm   vss   cap_cmim w=36.46u l=36.46u m=1

* ----------------------------------------------------------------------------
* Stage 1: odd, samples in phase 1
* ----------------------------------------------------------------------------

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda vss mdac1_core
xcmph1   hilatp hilatn lat1 d1 hiq_n hip hin vddd vss strongarm
xcmpl1   lolatp lolatn lat1 d0 loq_n lop lon vddd vss strongarm
xdec1    hip hin lop lon ph2 pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d vddd vss decode

* route from stage 1 to stage 2, outside the drawn core
cwr1p    r1p vss 10f
cwr1n    r1n vss 10f

* ----------------------------------------------------------------------------
* Stages 2 to 6, alternating phases
* ----------------------------------------------------------------------------

xstage2  r1p r1n r2p r2n r2p r2n d3  d2  ph2 ph2_b ph2e ph1 ph1_b ph2r ph2r_b lat2
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd vss stage
xstage3  r2p r2n r3p r3n r3p r3n d5  d4  ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b lat1
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd vss stage
xstage4  r3p r3n r4p r4n r4p r4n d7  d6  ph2 ph2_b ph2e ph1 ph1_b ph2r ph2r_b lat2
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd vss stage
xstage5  r4p r4n r5p r5n r5p r5n d9  d8  ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b lat1
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd vss stage
xstage6  r5p r5n r6p r6n r6p r6n d11 d10 ph2 ph2_b ph2e ph1 ph1_b ph2r ph2r_b lat2
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd vss stage

* ----------------------------------------------------------------------------
* Flash: samples stage 6 in phase 1, decides as phase 2 starts
* ----------------------------------------------------------------------------

xflash   r6p r6n d12 d13 d14 ph1 ph1_b ph1e ph2 ph2_b lat1 vrefp vrefn vcmx vdda vddd vss flash

.ends adc_core
