* code60: whole converter at 60 MS/s, 32-sample coherent 28.125 MHz sine at -0.5 dBFS

* ============================================================================
* code60.sp
* Code test of the whole converter at 60 MS/s
* ============================================================================

.include ../spice/mdac1_core.spice
.include ../spice/stage.spice
.include ../spice/flash.spice
.include ../spice/adc_core.spice
.include supplies.inc
.include converter.inc

* 15 cycles in 32 samples; 0.236 V peak each side is -0.5 dBFS
.param tclk = {1/60meg}
.param fin  = 28.125meg
.param amp  = 0.236

* Every clocked state leaves bootstrap and summing nodes floating, so no
* operating point exists: the run starts from initial conditions (uic).
.option reltol=1e-3
* start from a settled bias and common mode; the startup bench covers the
* power-up from zero
.ic v(xadc.vbn)=0.58 v(xadc.vbncas)=0.66 v(xadc.vbp)=0.61 v(xadc.vbpcas)=0.26 v(xadc.vcmx)=0.3
+ v(xadc.r1p)=0.6 v(xadc.r1n)=0.6 v(xadc.r2p)=0.6 v(xadc.r2n)=0.6 v(xadc.r3p)=0.6 v(xadc.r3n)=0.6
+ v(xadc.r4p)=0.6 v(xadc.r4n)=0.6 v(xadc.r5p)=0.6 v(xadc.r5n)=0.6 v(xadc.r6p)=0.6 v(xadc.r6n)=0.6
+ v(xadc.xmdac1.cmfb)=0.58 v(xadc.xstage2.cmfb)=0.58 v(xadc.xstage3.cmfb)=0.58
+ v(xadc.xstage4.cmfb)=0.58 v(xadc.xstage5.cmfb)=0.58 v(xadc.xstage6.cmfb)=0.58


.control
set num_threads=1
save clk_src srcp srcn valid code7 code6 code5 code4 code3 code2 code1 code0
+    vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch vvcm#branch vdda vddd ibias
* XSPICE otherwise forces trtol to 1
set xtrtol=7
tran 0.1n 712n uic

* mean power of every supply, reference and bias pin over the record
let psupply = -(v(vdda)*vvdda#branch + v(vddd)*vvddd#branch + 0.85*vvrefp#branch + 0.35*vvrefn#branch + 0.6*vvcm#branch) + v(ibias)*10u
meas tran pmean avg psupply from=108.3n to=712n
let power_mw = pmean*1e3
print power_mw

set wr_singlescale
set wr_vecnames
wrdata code.dat clk_src srcp srcn valid code7 code6 code5 code4 code3 code2 code1 code0
.endc

.end
