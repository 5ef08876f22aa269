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
+        pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ph1 ph1_b ph1e ph2 ph2_b
+        vrefp vrefn vcm vcmx vbn vbncas vbp vbpcas vdda 0 mdac1_core

* mid-scale input; the clock is held low, so stage 1 holds and stage 2 samples
vsrcp    srcp    0  0.6
vsrcn    srcn    0  0.6
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  0
rclk     clk_src clk  50

* probes between the amplifier outputs and the residue nodes
vprb1p   ota1p r1p dc 0 ac 0
vprb1n   ota1n r1n dc 0 ac 0
iprb1p   0 r1p dc 0 ac 0
iprb1n   0 r1n dc 0 ac 0

.control
set num_threads=1
set probe = 1
set drive = ota1
set load = r1
set probe_file = loop1.dat
.endc
.include probe.inc

.end
