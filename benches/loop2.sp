* loop2: stage 2 in hold with stage 3 as load, and stage 6 with the flash

* ============================================================================
* loop2.sp
* Later-stage loop phase margins in hold
* ============================================================================

.include ../spice/stage.spice
.include ../spice/flash.spice
.include supplies.inc

xclk     clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b lat1 lat2 clkd vddd 0 clockgen
xbias    ibias vbn vbncas vbp vbpcas vcmx vdda 0 bias
xcref    vrefp vrefn cap_cmim w=57.7u l=57.7u m=1
xcvcm    vcm   0     cap_cmim w=36.46u l=36.46u m=1

* the clock is held high: stages 2 and 6 hold, stage 3 and the flash sample
vclk     clk_src 0  {vddd}
rclk     clk_src clk  50
vsrcp    srcp    0  0.6
vsrcn    srcn    0  0.6
rinp     srcp    inp  50
rinn     srcn    inn  50

* ----------------------------------------------------------------------------
* Stage 2 with stage 3 as load
* ----------------------------------------------------------------------------

xstage2  inp inn r2p r2n ota2p ota2n d3 d2 ph2 ph2_b ph2e ph1 ph1_b lat2
+        vrefp vrefn vcm vcmx vbn vbncas vbp vbpcas vdda vddd 0 stage
xstage3  r2p r2n r3p r3n r3p r3n d5 d4 ph1 ph1_b ph1e ph2 ph2_b lat1
+        vrefp vrefn vcm vcmx vbn vbncas vbp vbpcas vdda vddd 0 stage
cl4p     r3p 0 250f
cl4n     r3n 0 250f

* ----------------------------------------------------------------------------
* Stage 6 with the flash as load
* ----------------------------------------------------------------------------

xstage6  inp inn r6p r6n ota6p ota6n d11 d10 ph2 ph2_b ph2e ph1 ph1_b lat2
+        vrefp vrefn vcm vcmx vbn vbncas vbp vbpcas vdda vddd 0 stage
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

.control
set num_threads=1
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
