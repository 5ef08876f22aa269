* loop: stage 1 frozen in hold, stage 2 as load, AC loop probes

* ============================================================================
* loop.sp
* First-stage loop gain and phase margins in hold
* ============================================================================

.include ../spice/stage.spice
.include supplies.inc
.include stage1.inc

xmdac1   inp inn r1p r1n ota1p ota1n hilatp hilatn lolatp lolatn
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b ph1r ph1r_b
+        vrefp vrefn vcm vcmx vbref1 vbn vbncas vbp vbpcas vdda 0 mdac1_core

* A number of clock periods from power-up, then the clock stays low, so
* stage 1 holds and stage 2 samples; the state is taken 10 ns into that
* hold, and the settled checks read the four periods before it. With 12
* periods the stage-2 output common mode of the -0.5 V point moved 0.33 mV
* over the check at fast-low-hot, and one period more is kept as margin.
* The clock starts low, because the AC operating point takes the source's
* value at time zero. The input is set for each operating point below.
.param periods = 13
.csparam periods = {periods}
vsrcp    srcp    0  0.6
vsrcn    srcn    0  0.6
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pulse(0 {vddd} 0 0.1n 0.1n 12.35n 25n {periods})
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
* summing nodes to a servo on the residue, the CMFB nodes to their
* switched-capacitor steady state, the rest to sources set from the
* transient. The chokes carry no current in the transient.

.param choke = 1e12
lsump    xmdac1.sump  fl_sump  {choke}
lsumn    xmdac1.sumn  fl_sumn  {choke}
vsum     fl_sum   0  0.3
vres     fl_res   0  0

* The summing nodes sit at one level set from the transient, apart by the
* tiny difference that holds the residue at its transient value. Without
* this servo the amplifier runs open loop at DC and its outputs go to a rail.
esump    fl_sump  0  vol='v(fl_sum) + 0.5*(v(r1p) - v(r1n) - v(fl_res))'
esumn    fl_sumn  0  vol='v(fl_sum) - 0.5*(v(r1p) - v(r1n) - v(fl_res))'

* The CMFB steady state puts the output common mode at vcm plus the
* difference between the cmfb level and the replica reference, so the servo
* holds cmfb at that reference plus the output common-mode error. It is kept
* above 0.4 V so that no sample-phase switch turns on.
ecmfb1   cm1  0  vol='max(v(vbref1) + (v(r1p) + v(r1n))/2 - v(vcm), 0.4)'
ecmfb2   cm2  0  vol='max(v(vbref2) + (v(r2p) + v(r2n))/2 - v(vcm), 0.4)'
lcmfb1   xmdac1.cmfb   cm1  {choke}
lcmfb2   xstage2.cmfb  cm2  {choke}

lfl1     xmdac1.xbooth.top      fl1     {choke}
lfl2     hilatp                 fl2     {choke}
lfl3     hilatn                 fl3     {choke}
lfl4     lolatp                 fl4     {choke}
lfl5     lolatn                 fl5     {choke}
lfl6     hip                    fl6     {choke}
lfl7     hin                    fl7     {choke}
lfl8     lop                    fl8     {choke}
lfl9     lon                    fl9     {choke}
lfl10    xstage2.xbootp.top     fl10    {choke}
lfl11    xstage2.xbootn.top     fl11    {choke}
lfl12    xstage2.xboots.top     fl12    {choke}
lfl13    xstage2.xbootr.top     fl13    {choke}
vfl1     fl1     0 0
vfl2     fl2     0 0
vfl3     fl3     0 0
vfl4     fl4     0 0
vfl5     fl5     0 0
vfl6     fl6     0 0
vfl7     fl7     0 0
vfl8     fl8     0 0
vfl9     fl9     0 0
vfl10    fl10    0 0
vfl11    fl11    0 0
vfl12    fl12    0 0
vfl13    fl13    0 0

* starting guess for the operating point
.nodeset v(r1p)=0.6 v(r1n)=0.6 v(xmdac1.cmfb)=0.6 v(r2p)=0.6 v(r2n)=0.6 v(xstage2.cmfb)=0.6

* Every clocked state leaves bootstrap and summing nodes floating, so the
* transient powers up from zero (uic).
.option reltol=1e-3
.option klu


* ----------------------------------------------------------------------------
* Transients: one for each operating point
* ----------------------------------------------------------------------------

* The points are zero residue, +0.45 V (the largest residue of the code
* sine) and full scale at both signs (an input of 0.5 V differential, a
* residue of 0.5 V), where the output stage has the least headroom.

* Each transient leaves the floating nodes' levels in its own plot (tran1
* to tran4). The AC analyses follow once every transient has run, because
* the gmin start that they need breaks the initial point of a transient.
* Vectors made after the last transient land in tran4, so they take names
* of their own.

* zero residue
.control
set num_threads=1
save vbn vbp vcmx vbref1 vbref2 r1p r1n r2p r2n ota1p ota1n
+    xmdac1.sump xmdac1.sumn xmdac1.xbooth.top hilatp hilatn lolatp lolatn hip hin lop lon
+    xstage2.xbootp.top xstage2.xbootn.top xstage2.xboots.top xstage2.xbootr.top
+    vprb1p#branch vprb1n#branch
alter vsrcp dc = 0.6
alter vsrcn dc = 0.6
let hold_start = periods*25n - 12.5n
let run_stop = hold_start + 10n
tran 0.1n $&run_stop uic

* the input is constant, so every period repeats: levels and stage outputs
* are read four periods apart
let settle_count = 7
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
let settle6 = (v(r1p) + v(r1n))/2
let settle6_at = hold_start - 113n
let settle7 = (v(r2p) + v(r2n))/2
let settle7_at = hold_start - 100.5n
.endc
.include settled.inc

.control
* stage-1 output common mode at the end of the last full hold
let common = -1e30
let hold_end = hold_start - 13n
meas tran common find settle6 at=$&hold_end
if common < -1e29
  echo "loop: no stage-1 output common mode"
  quit 1
end
let common_mv = (common - 0.6)*1e3
echo "stage1 $&common_mv" > common.dat

let last = length(time) - 1
let held = vector(13)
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
let held[12] = v(xstage2.xbootr.top)[last]
let summing = (v(xmdac1.sump)[last] + v(xmdac1.sumn)[last]) / 2
let residue = v(r1p)[last] - v(r1n)[last]
.endc

* residue +0.45 V
.control
set num_threads=1
alter vsrcp dc = 0.8375
alter vsrcn dc = 0.3625
tran 0.1n $&run_stop uic

* the input is constant, so every period repeats: levels and stage outputs
* are read four periods apart
let settle_count = 7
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
let settle6 = (v(r1p) + v(r1n))/2
let settle6_at = hold_start - 113n
let settle7 = (v(r2p) + v(r2n))/2
let settle7_at = hold_start - 100.5n
.endc
.include settled.inc

.control
* stage-1 output common mode at the end of the last full hold
let common = -1e30
let hold_end = hold_start - 13n
meas tran common find settle6 at=$&hold_end
if common < -1e29
  echo "loop: no stage-1 output common mode"
  quit 1
end
let common_mv = (common - 0.6)*1e3
echo "stage1 $&common_mv" >> common.dat

let last = length(time) - 1
let held = vector(13)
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
let held[12] = v(xstage2.xbootr.top)[last]
let summing = (v(xmdac1.sump)[last] + v(xmdac1.sumn)[last]) / 2
let residue = v(r1p)[last] - v(r1n)[last]
.endc

* full-scale input +0.5 V, residue +0.5 V
.control
set num_threads=1
alter vsrcp dc = 0.85
alter vsrcn dc = 0.35
tran 0.1n $&run_stop uic

* the input is constant, so every period repeats: levels and stage outputs
* are read four periods apart
let settle_count = 7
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
let settle6 = (v(r1p) + v(r1n))/2
let settle6_at = hold_start - 113n
let settle7 = (v(r2p) + v(r2n))/2
let settle7_at = hold_start - 100.5n
.endc
.include settled.inc

.control
* stage-1 output common mode at the end of the last full hold
let common = -1e30
let hold_end = hold_start - 13n
meas tran common find settle6 at=$&hold_end
if common < -1e29
  echo "loop: no stage-1 output common mode"
  quit 1
end
let common_mv = (common - 0.6)*1e3
echo "stage1 $&common_mv" >> common.dat

let last = length(time) - 1
let held = vector(13)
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
let held[12] = v(xstage2.xbootr.top)[last]
let summing = (v(xmdac1.sump)[last] + v(xmdac1.sumn)[last]) / 2
let residue = v(r1p)[last] - v(r1n)[last]
.endc

* full-scale input -0.5 V, residue -0.5 V
.control
set num_threads=1
alter vsrcp dc = 0.35
alter vsrcn dc = 0.85
tran 0.1n $&run_stop uic

* the input is constant, so every period repeats: levels and stage outputs
* are read four periods apart
let settle_count = 7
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
let settle6 = (v(r1p) + v(r1n))/2
let settle6_at = hold_start - 113n
let settle7 = (v(r2p) + v(r2n))/2
let settle7_at = hold_start - 100.5n
.endc
.include settled.inc

.control
* stage-1 output common mode at the end of the last full hold
let common = -1e30
let hold_end = hold_start - 13n
meas tran common find settle6 at=$&hold_end
if common < -1e29
  echo "loop: no stage-1 output common mode"
  quit 1
end
let common_mv = (common - 0.6)*1e3
echo "stage1 $&common_mv" >> common.dat

let last = length(time) - 1
let held = vector(13)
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
let held[12] = v(xstage2.xbootr.top)[last]
let summing = (v(xmdac1.sump)[last] + v(xmdac1.sumn)[last]) / 2
let residue = v(r1p)[last] - v(r1n)[last]
.endc

* ----------------------------------------------------------------------------
* Loop probes at each operating point
* ----------------------------------------------------------------------------

.control
alter vsrcp dc = 0.6
alter vsrcn dc = 0.6
let index = 0
while index < 13
  let value = tran1.held[index]
  let number = index + 1
  alter vfl{$&number} = $&value
  let index = index + 1
end
let held_summing = tran1.summing
alter vsum = $&held_summing
let held_residue = tran1.residue
alter vres = $&held_residue

* the AC operating point starts from gmin stepping, because a direct
* Newton start gives NaN at slow and cold
option noopiter
set probe = 1
set drive = ota1
set load = r1
set probe_file = loop1.dat
.endc
.include probe.inc

.control
alter vsrcp dc = 0.8375
alter vsrcn dc = 0.3625
let index = 0
while index < 13
  let value = tran2.held[index]
  let number = index + 1
  alter vfl{$&number} = $&value
  let index = index + 1
end
let held_summing = tran2.summing
alter vsum = $&held_summing
let held_residue = tran2.residue
alter vres = $&held_residue

* the AC operating point starts from gmin stepping, because a direct
* Newton start gives NaN at slow and cold
option noopiter
set probe = 1
set drive = ota1
set load = r1
set probe_file = loop1p.dat
.endc
.include probe.inc

.control
alter vsrcp dc = 0.85
alter vsrcn dc = 0.35
let index = 0
while index < 13
  let value = tran3.held[index]
  let number = index + 1
  alter vfl{$&number} = $&value
  let index = index + 1
end
let held_summing = tran3.summing
alter vsum = $&held_summing
let held_residue = tran3.residue
alter vres = $&held_residue

* the AC operating point starts from gmin stepping, because a direct
* Newton start gives NaN at slow and cold
option noopiter
set probe = 1
set drive = ota1
set load = r1
set probe_file = loop1fp.dat
.endc
.include probe.inc

.control
alter vsrcp dc = 0.35
alter vsrcn dc = 0.85
let index = 0
while index < 13
  let value = tran4.held[index]
  let number = index + 1
  alter vfl{$&number} = $&value
  let index = index + 1
end
let held_summing = tran4.summing
alter vsum = $&held_summing
let held_residue = tran4.residue
alter vres = $&held_residue

* the AC operating point starts from gmin stepping, because a direct
* Newton start gives NaN at slow and cold
option noopiter
set probe = 1
set drive = ota1
set load = r1
set probe_file = loop1fn.dat
.endc
.include probe.inc

.end
