* code: whole converter, 32-sample coherent 18.75 MHz sine at -0.5 dBFS

* ============================================================================
* code.sp
* Code test of the whole converter at 40 MS/s
* ============================================================================

.include ../spice/mdac1_core.spice
.include ../spice/stage.spice
.include ../spice/flash.spice
.include ../spice/adc_core.spice
.include supplies.inc
.include converter.inc

* 15 cycles in 32 samples; 0.236 V peak each side is -0.5 dBFS
.param tclk = 25n
.param fin  = 18.75meg
.param amp  = 0.236

.control
set num_threads=1
save clk_src srcp srcn valid code7 code6 code5 code4 code3 code2 code1 code0
+    vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch vvcm#branch vdda vddd ibias
tran 20p 1000n

* mean power of every supply, reference and bias pin over the record
let psupply = -(v(vdda)*vvdda#branch + v(vddd)*vvddd#branch + 0.85*vvrefp#branch + 0.35*vvrefn#branch + 0.6*vvcm#branch) + v(ibias)*10u
meas tran pmean avg psupply from=87.5n to=1000n
let power_mw = pmean*1e3
print power_mw

set wr_singlescale
set wr_vecnames
wrdata code.dat clk_src srcp srcn valid code7 code6 code5 code4 code3 code2 code1 code0
.endc

.end
