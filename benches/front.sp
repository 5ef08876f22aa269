* front: stage 1 with stage 2 as load, sampled values of the code-test sine

* ============================================================================
* front.sp
* Sampled values of the MDAC and its comparators
* ============================================================================

.include ../spice/stage.spice
.include supplies.inc
.include stage1.inc

xmdac1   inp inn r1p r1n r1p r1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda 0 mdac1_core

* 15 cycles in 32 samples; 0.236 V peak each side is -0.5 dBFS
.param tclk = 25n
.param fin  = 18.75meg
.param amp  = 0.236

vsrcp    srcp    0  sin(0.6 {amp}  {fin} 0 0 10)
vsrcn    srcn    0  sin(0.6 {-amp} {fin} 0 0 10)
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk     clk_src clk  50

* Clocked states leave bootstrap and summing nodes floating, so there is no
* operating point and the run is a power-up from zero (uic). The record
* starts at a rising clock edge, and every read instant and the end of the
* run follow from it.
.param record_start = 250n
.csparam record_start = {record_start}
.option reltol=1e-3
.option klu

.control
set num_threads=1
set xtrtol=7
save ph1 ph1e ph2 lat1 d0 d1 r1p r1n r2p r2n vbn vbp vcmx vbref1 vbref2 vrefp vrefn clk srcp srcn
+    hilatp hilatn lolatp lolatn
+    xmdac1.sump xmdac1.sumn xmdac1.cfp xmdac1.cfn xmdac1.csap xmdac1.csan xmdac1.csbp xmdac1.csbn
+    xmdac1.xcnh1.platep xmdac1.xcnh1.platen xmdac1.xcnh2.platep xmdac1.xcnh2.platen
+    xmdac1.xcnl1.platep xmdac1.xcnl1.platen xmdac1.xcnl2.platep xmdac1.xcnl2.platen

* The record is the 32 samples taken from its start; only that window is kept.
let run_stop = record_start + 802n
let keep_from = record_start - 20n
tran 0.1n $&run_stop $&keep_from uic

* The record repeats after 32 samples, so each level is read as it starts
* and 32 periods later, and each stage output at the end of a hold.
let settle_count = 7
let settle_span = 800n
let settle1 = v(vbn)
let settle2 = v(vbp)
let settle3 = v(vcmx)
let settle4 = v(vbref1)
let settle5 = v(vbref2)
let settle6 = (v(r1p) + v(r1n))/2
let settle7 = (v(r2p) + v(r2n))/2
let settle1_at = record_start
let settle2_at = record_start
let settle3_at = record_start
let settle4_at = record_start
let settle5_at = record_start
let settle6_at = record_start - 0.5n
let settle7_at = record_start - 13n
.endc
.include settled.inc

* ----------------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------------

.control
* Held charge of the MDAC over its four 100 fF units, as an input voltage.
* Each comparator's plates are the mean of its two compnet units.
let mdac    = (2*(v(xmdac1.cfp) - v(xmdac1.sump)) + v(xmdac1.csap) + v(xmdac1.csbp) - 2*v(xmdac1.sump)
+            - 2*(v(xmdac1.cfn) - v(xmdac1.sumn)) - v(xmdac1.csan) - v(xmdac1.csbn) + 2*v(xmdac1.sumn))/4
let hiplate = (v(xmdac1.xcnh1.platep) - v(xmdac1.xcnh1.platen) + v(xmdac1.xcnh2.platep) - v(xmdac1.xcnh2.platen))/2
let loplate = (v(xmdac1.xcnl1.platep) - v(xmdac1.xcnl1.platen) + v(xmdac1.xcnl2.platep) - v(xmdac1.xcnl2.platen))/2
let hilat   = v(hilatp) - v(hilatn)
let lolat   = v(lolatp) - v(lolatn)
let residue = v(r1p) - v(r1n)
let vref    = v(vrefp) - v(vrefn)
let pse     = v(ph1e)
let ps      = v(ph1)
let hold    = v(ph2)
let latch   = v(lat1)
let hi      = v(d1)
let lo      = v(d0)

set wr_singlescale
set wr_vecnames
wrdata front.dat pse ps hold latch mdac hiplate hilat loplate lolat residue vref hi lo srcp srcn clk
.endc

.end
