* loop2: stage 2 in hold with stage 3 as load, and stage 6 with the flash

* ============================================================================
* loop2.sp
* Later-stage loop phase margins in hold
* ============================================================================

.include ../spice/stage.spice
.include ../spice/flash.spice
.include supplies.inc

xclk     clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b lat1 lat2 clkd ph1r ph1r_b ph2r ph2r_b vddd 0 clockgen
xbias    ibias vbn vbncas vbp vbpcas vcmx vbref1 vbref2 vdda 0 bias
xcref    vrefp vrefn cap_cmim w=57.7u l=57.7u m=1
xcvcm    vcm   0     cap_cmim w=36.46u l=36.46u m=1

* A number of clock periods from power-up, then the clock stays high:
* stages 2 and 6 hold, stage 3 and the flash sample; the state is taken
* 10 ns into that hold, and the settled checks read the four periods before
* it. The clock starts high, because the AC operating point takes the
* source's value at time zero.
* On commit 74e7802 the settled checks moved at most 0.15 mV at the four
* corners with twelve periods, and 1.06 mV at fast-hot with eleven.
.param periods = 12
.csparam periods = {periods}
vclk     clk_src 0  pulse({vddd} 0 12.45n 0.1n 0.1n 12.45n 25n {periods})
rclk     clk_src clk  50
vsrcp    srcp    0  0.6
vsrcn    srcn    0  0.6
rinp     srcp    inp  50
rinn     srcn    inn  50

* ----------------------------------------------------------------------------
* Stage 2 with stage 3 as load
* ----------------------------------------------------------------------------

xstage2  inp inn r2p r2n ota2p ota2n d3 d2 ph2 ph2_b ph2e ph1 ph1_b ph2r ph2r_b lat2
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd 0 stage
xstage3  r2p r2n r3p r3n r3p r3n d5 d4 ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b lat1
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd 0 stage
cl4p     r3p 0 250f
cl4n     r3n 0 250f

* ----------------------------------------------------------------------------
* Stage 6 with the flash as load
* ----------------------------------------------------------------------------

xstage6  inp inn r6p r6n ota6p ota6n d11 d10 ph2 ph2_b ph2e ph1 ph1_b ph2r ph2r_b lat2
+        vrefp vrefn vcm vcmx vbref2 vbn vbncas vbp vbpcas vdda vddd 0 stage
xflash   r6p r6n d12 d13 d14 ph1 ph1_b ph1e ph2 ph2_b lat1 vrefp vrefn vcmx vdda vddd 0 flash

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------

vprb2p   ota2p r2p dc 0 ac 0
vprb2n   ota2n r2n dc 0 ac 0
iprb2p   0 r2p dc 0 ac 0
iprb2n   0 r2n dc 0 ac 0
vprb6p   ota6p r6p dc 0 ac 0
vprb6n   ota6n r6n dc 0 ac 0
iprb6p   0 r6p dc 0 ac 0
iprb6n   0 r6n dc 0 ac 0

* ----------------------------------------------------------------------------
* Hold-state mimics, as in the loop bench
* ----------------------------------------------------------------------------

.param choke = 1e12
lsum2p   xstage2.sump  fl_sum2  {choke}
lsum2n   xstage2.sumn  fl_sum2  {choke}
lsum6p   xstage6.sump  fl_sum6  {choke}
lsum6n   xstage6.sumn  fl_sum6  {choke}
vsum2    fl_sum2  0  0.3
vsum6    fl_sum6  0  0.3

* CMFB steady state: output common mode at vcm plus the difference between
* cmfb and the replica reference, kept above 0.4 V so that no sample-phase
* switch turns on
ecmfb2   cm2  0  vol='max(v(vbref2) + (v(r2p) + v(r2n))/2 - v(vcm), 0.4)'
ecmfb3   cm3  0  vol='max(v(vbref2) + (v(r3p) + v(r3n))/2 - v(vcm), 0.4)'
ecmfb6   cm6  0  vol='max(v(vbref2) + (v(r6p) + v(r6n))/2 - v(vcm), 0.4)'
lcmfb2   xstage2.cmfb  cm2  {choke}
lcmfb3   xstage3.cmfb  cm3  {choke}
lcmfb6   xstage6.cmfb  cm6  {choke}

lfl1     xstage2.xbooth.top     fl1    {choke}
lfl2     xstage2.hilatp         fl2    {choke}
lfl3     xstage2.hilatn         fl3    {choke}
lfl4     xstage2.lolatp         fl4    {choke}
lfl5     xstage2.lolatn         fl5    {choke}
lfl6     xstage2.hip            fl6    {choke}
lfl7     xstage2.hin            fl7    {choke}
lfl8     xstage2.lop            fl8    {choke}
lfl9     xstage2.lon            fl9    {choke}
lfl10    xstage6.xbooth.top     fl10   {choke}
lfl11    xstage6.hilatp         fl11   {choke}
lfl12    xstage6.hilatn         fl12   {choke}
lfl13    xstage6.lolatp         fl13   {choke}
lfl14    xstage6.lolatn         fl14   {choke}
lfl15    xstage6.hip            fl15   {choke}
lfl16    xstage6.hin            fl16   {choke}
lfl17    xstage6.lop            fl17   {choke}
lfl18    xstage6.lon            fl18   {choke}
lfl19    xstage3.xbootp.top     fl19   {choke}
lfl20    xstage3.xbootn.top     fl20   {choke}
lfl21    xstage3.xboots.top     fl21   {choke}
lfl22    xflash.xboostp.top     fl22   {choke}
lfl23    xflash.xboostn.top     fl23   {choke}
lfl24    xstage3.xbootr.top     fl24   {choke}
vfl1     fl1    0 0
vfl2     fl2    0 0
vfl3     fl3    0 0
vfl4     fl4    0 0
vfl5     fl5    0 0
vfl6     fl6    0 0
vfl7     fl7    0 0
vfl8     fl8    0 0
vfl9     fl9    0 0
vfl10    fl10   0 0
vfl11    fl11   0 0
vfl12    fl12   0 0
vfl13    fl13   0 0
vfl14    fl14   0 0
vfl15    fl15   0 0
vfl16    fl16   0 0
vfl17    fl17   0 0
vfl18    fl18   0 0
vfl19    fl19   0 0
vfl20    fl20   0 0
vfl21    fl21   0 0
vfl22    fl22   0 0
vfl23    fl23   0 0
vfl24    fl24   0 0

.nodeset v(r2p)=0.6 v(r2n)=0.6 v(xstage2.cmfb)=0.6 v(r3p)=0.6 v(r3n)=0.6 v(xstage3.cmfb)=0.6
+ v(r6p)=0.6 v(r6n)=0.6 v(xstage6.cmfb)=0.6

* Every clocked state leaves bootstrap and summing nodes floating, so the
* transient powers up from zero (uic). At reltol=1e-3 integration error put
* a 1 mV dip on the stage-2 and stage-6 common modes at one hold, and the
* settled check refused the run whenever it fell on a read instant. At
* 3e-4 they stayed within 0.13 mV of a 1e-4 run at every read instant from
* 112 ns on (tt), at two thirds of its transient time.
.option reltol=3e-4
.option klu

.control
set num_threads=1
save vbn vbp vcmx vbref1 vbref2 r2p r2n r3p r3n r6p r6n ota2p ota2n ota6p ota6n
+    xstage2.sump xstage2.sumn xstage6.sump xstage6.sumn
+    xstage2.xbooth.top xstage2.hilatp xstage2.hilatn xstage2.lolatp xstage2.lolatn
+    xstage2.hip xstage2.hin xstage2.lop xstage2.lon
+    xstage6.xbooth.top xstage6.hilatp xstage6.hilatn xstage6.lolatp xstage6.lolatn
+    xstage6.hip xstage6.hin xstage6.lop xstage6.lon
+    xstage3.xbootp.top xstage3.xbootn.top xstage3.xboots.top xstage3.xbootr.top
+    xflash.xboostp.top xflash.xboostn.top
+    vprb2p#branch vprb2n#branch vprb6p#branch vprb6n#branch
let hold_start = periods*25n
let run_stop = hold_start + 10n
* A 0.2 ns largest step cut the CPU time by a tenth at tt and moved the
* common-mode error by 0.07 mV and the settled check by 0.09 mV.
tran 0.1n $&run_stop 0 0.2n uic

* the input is constant, so every period repeats: levels and stage outputs
* are read four periods apart
let settle_count = 8
let settle_span = 100n
let settle1 = v(vbn)
let settle2 = v(vbp)
let settle3 = v(vcmx)
let settle4 = v(vbref1)
let settle5 = v(vbref2)
let settle1_at = hold_start - 100n
let settle2_at = hold_start - 100n
let settle3_at = hold_start - 100n
let settle4_at = hold_start - 100n
let settle5_at = hold_start - 100n
let settle6 = (v(r2p) + v(r2n))/2
let settle6_at = hold_start - 113n
let settle7 = (v(r3p) + v(r3n))/2
let settle7_at = hold_start - 100.5n
let settle8 = (v(r6p) + v(r6n))/2
let settle8_at = hold_start - 113n
.endc
.include settled.inc

.control
* stage output common modes at the end of the last full hold
let hold_end = hold_start - 13n
let common = -1e30
meas tran common find settle6 at=$&hold_end
if common < -1e29
  echo "loop2: no stage-2 output common mode"
  quit 1
end
let common_mv = (common - 0.6)*1e3
echo "stage2 $&common_mv" > common.dat
let common = -1e30
meas tran common find settle8 at=$&hold_end
if common < -1e29
  echo "loop2: no stage-6 output common mode"
  quit 1
end
let common_mv = (common - 0.6)*1e3
echo "stage6 $&common_mv" >> common.dat

let last = length(time) - 1
let held = vector(24)
let held[0] = v(xstage2.xbooth.top)[last]
let held[1] = v(xstage2.hilatp)[last]
let held[2] = v(xstage2.hilatn)[last]
let held[3] = v(xstage2.lolatp)[last]
let held[4] = v(xstage2.lolatn)[last]
let held[5] = v(xstage2.hip)[last]
let held[6] = v(xstage2.hin)[last]
let held[7] = v(xstage2.lop)[last]
let held[8] = v(xstage2.lon)[last]
let held[9] = v(xstage6.xbooth.top)[last]
let held[10] = v(xstage6.hilatp)[last]
let held[11] = v(xstage6.hilatn)[last]
let held[12] = v(xstage6.lolatp)[last]
let held[13] = v(xstage6.lolatn)[last]
let held[14] = v(xstage6.hip)[last]
let held[15] = v(xstage6.hin)[last]
let held[16] = v(xstage6.lop)[last]
let held[17] = v(xstage6.lon)[last]
let held[18] = v(xstage3.xbootp.top)[last]
let held[19] = v(xstage3.xbootn.top)[last]
let held[20] = v(xstage3.xboots.top)[last]
let held[21] = v(xflash.xboostp.top)[last]
let held[22] = v(xflash.xboostn.top)[last]
let held[23] = v(xstage3.xbootr.top)[last]
let index = 0
while index < 24
  let value = held[index]
  let number = index + 1
  alter vfl{$&number} = $&value
  let index = index + 1
end
let summing = (v(xstage2.sump)[last] + v(xstage2.sumn)[last]) / 2
alter vsum2 = $&summing
let summing = (v(xstage6.sump)[last] + v(xstage6.sumn)[last]) / 2
alter vsum6 = $&summing
* the AC operating point starts from gmin stepping, because a direct
* Newton start gives NaN at slow and cold
option noopiter
set probe = 2
set drive = ota2
set load = r2
set probe_file = loop2.dat
.endc
.include probe.inc
.control
set probe = 6
set drive = ota6
set load = r6
set probe_file = loop6.dat
.endc
.include probe.inc

.end
