* code60: whole converter at 60 MS/s, 32-sample coherent 28.125 MHz sine at -0.5 dBFS

* ============================================================================
* code60.sp
* Code test of the whole converter at 60 MS/s
* ============================================================================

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
* operating point exists: the run powers up from zero (uic). The record
* starts at a falling clock edge, its first sampling edge, and every read
* instant and the end of the run follow from it.
.param record_start = 241.667n
.csparam record_start = {record_start}
.option reltol=1e-3
.option klu

.control
set num_threads=1
save clk_src srcp srcn valid code7 code6 code5 code4 code3 code2 code1 code0
+    vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch vvcm#branch vdda vddd ibias
+    xadc.vbn xadc.vbp xadc.vcmx xadc.vbref1 xadc.vbref2
+    xadc.r1p xadc.r1n xadc.r2p xadc.r2n xadc.r3p xadc.r3n
+    xadc.r4p xadc.r4n xadc.r5p xadc.r5n xadc.r6p xadc.r6n
* XSPICE otherwise forces trtol to 1
set xtrtol=7
* the last code is read 36 periods after the first sampling edge
let run_stop = record_start + 603.333n
tran 0.1n $&run_stop uic

* The coherent record repeats after 32 samples, so every level is read at
* the first sampling edge and 32 periods later, and every stage output at
* the end of its first hold in the record and 32 periods later.
let settle_count = 11
let settle_span = 533.334n
let settle1 = v(xadc.vbn)
let settle2 = v(xadc.vbp)
let settle3 = v(xadc.vcmx)
let settle4 = v(xadc.vbref1)
let settle5 = v(xadc.vbref2)
let settle1_at = record_start
let settle2_at = record_start
let settle3_at = record_start
let settle4_at = record_start
let settle5_at = record_start
let settle6 = (v(xadc.r1p) + v(xadc.r1n))/2
let settle7 = (v(xadc.r2p) + v(xadc.r2n))/2
let settle8 = (v(xadc.r3p) + v(xadc.r3n))/2
let settle9 = (v(xadc.r4p) + v(xadc.r4n))/2
let settle10 = (v(xadc.r5p) + v(xadc.r5n))/2
let settle11 = (v(xadc.r6p) + v(xadc.r6n))/2
let settle6_at = record_start + 7.833n
let settle7_at = record_start + 16.167n
let settle8_at = record_start + 7.833n
let settle9_at = record_start + 16.167n
let settle10_at = record_start + 7.833n
let settle11_at = record_start + 16.167n
.endc
.include settled.inc

.control
let power_from = record_start
let power_to = run_stop
.endc
.include power_measure.inc

.control
let counted = time ge record_start - 11.667n
set wr_singlescale
set wr_vecnames
wrdata code.dat clk_src srcp srcn valid code7 code6 code5 code4 code3 code2 code1 code0 counted
.endc

.end
