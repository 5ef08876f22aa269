* loop: stage 1 frozen in hold, stage 2 as load, AC loop probes

* ============================================================================
* loop.sp
* First-stage loop gain and phase margins in hold
* ============================================================================

.include ../spice/mdac1_core.spice
.include ../spice/stage.spice
.include supplies.inc
.include stage1.inc

xmdac1   inp inn r1p r1n ota1p ota1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda 0 mdac1_core

* mid-scale input; eight clock periods, then the clock stays low, so stage 1
* holds and stage 2 samples; the state is taken 10 ns into that hold. The
* clock starts low, because the AC operating point takes the source's value
* at time zero.
vsrcp    srcp    0  0.6
vsrcn    srcn    0  0.6
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pwl(0 0 0.1n {vddd} 12.45n {vddd} 12.55n 0
+        25n 0 25.1n {vddd} 37.45n {vddd} 37.55n 0
+        50n 0 50.1n {vddd} 62.45n {vddd} 62.55n 0
+        75n 0 75.1n {vddd} 87.45n {vddd} 87.55n 0
+        100n 0 100.1n {vddd} 112.45n {vddd} 112.55n 0
+        125n 0 125.1n {vddd} 137.45n {vddd} 137.55n 0
+        150n 0 150.1n {vddd} 162.45n {vddd} 162.55n 0
+        175n 0 175.1n {vddd} 187.45n {vddd} 187.55n 0)
rclk     clk_src clk  50

* probes between the amplifier outputs and the residue nodes
vprb1p   ota1p r1p dc 0 ac 0
vprb1n   ota1n r1n dc 0 ac 0
iprb1p   0 r1p dc 0 ac 0
iprb1n   0 r1n dc 0 ac 0

* ----------------------------------------------------------------------------
* Hold-state mimics
* ----------------------------------------------------------------------------

* A frozen hold leaves boot capacitors, summing nodes, latch inputs and CMFB
* nodes floating, so the AC operating point has no solution of its own.
* 1 TH chokes, shorts at DC and open in AC, tie each to a DC level: the
* summing nodes to one source set from the transient's last point, the CMFB
* nodes to their switched-capacitor steady state, the rest to sources set
* from the transient. The chokes carry no current in the transient.

.param choke = 1e12
lsump    xmdac1.sump  fl_sum  {choke}
lsumn    xmdac1.sumn  fl_sum  {choke}
vsum     fl_sum  0  0.3

* CMFB steady state, kept above 0.4 V so that no sample-phase switch turns on
ecmfb1   cm1  0  vol='max(v(vbn) + (v(r1p) + v(r1n))/2 - v(vcm), 0.4)'
ecmfb2   cm2  0  vol='max(v(vbn) + (v(r2p) + v(r2n))/2 - v(vcm), 0.4)'
lcmfb1   xmdac1.cmfb   cm1  {choke}
lcmfb2   xstage2.cmfb  cm2  {choke}

lfl1     xmdac1.xbooth.top    fl1    {choke}
lfl2     hilatp               fl2    {choke}
lfl3     hilatn               fl3    {choke}
lfl4     lolatp               fl4    {choke}
lfl5     lolatn               fl5    {choke}
lfl6     hip                  fl6    {choke}
lfl7     hin                  fl7    {choke}
lfl8     lop                  fl8    {choke}
lfl9     lon                  fl9    {choke}
lfl10    xstage2.xbootp.top   fl10   {choke}
lfl11    xstage2.xbootn.top   fl11   {choke}
lfl12    xstage2.xboots.top   fl12   {choke}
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

* starting guess for the operating point
.nodeset v(r1p)=0.6 v(r1n)=0.6 v(xmdac1.cmfb)=0.6 v(r2p)=0.6 v(r2n)=0.6 v(xstage2.cmfb)=0.6

.option reltol=1e-3
.ic v(vbn)=0.58 v(vbncas)=0.66 v(vbp)=0.61 v(vbpcas)=0.26 v(vcmx)=0.3
+ v(r1p)=0.6 v(r1n)=0.6 v(r2p)=0.6 v(r2n)=0.6 v(xmdac1.cmfb)=0.58 v(xstage2.cmfb)=0.58

.control
set num_threads=1
tran 0.1n 197.5n uic
let last = length(time) - 1
let held = vector(12)
let held[0] = v(xmdac1.xbooth.top)[last]
let held[1] = v(hilatp)[last]
let held[2] = v(hilatn)[last]
let held[3] = v(lolatp)[last]
let held[4] = v(lolatn)[last]
let held[5] = v(hip)[last]
let held[6] = v(hin)[last]
let held[7] = v(lop)[last]
let held[8] = v(lon)[last]
let held[9] = v(xstage2.xbootp.top)[last]
let held[10] = v(xstage2.xbootn.top)[last]
let held[11] = v(xstage2.xboots.top)[last]
let index = 0
while index < 12
  let value = held[index]
  let number = index + 1
  alter vfl{$&number} = $&value
  let index = index + 1
end
let summing = (v(xmdac1.sump)[last] + v(xmdac1.sumn)[last]) / 2
alter vsum = $&summing
* the AC operating point starts from gmin stepping, because a direct
* Newton start gives NaN at slow and cold
option noopiter
set probe = 1
set drive = ota1
set load = r1
set probe_file = loop1.dat
.endc
.include probe.inc

.end
