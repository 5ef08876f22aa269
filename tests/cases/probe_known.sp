* probe_known: transconductance loop with a known return ratio

* ============================================================================
* probe_known.sp
* Known loop for the loop-probe test
* ============================================================================

* differential gm 10 mS, common-mode gm 2 mS, 100 kohm and 1 pF per side,
* then 10 kohm and 100 fF before a 10 Mohm divider back to the input

vref     ref 0 0.6

gdmp     drvp ref value={5m*(v(sump)-v(sumn))}
gdmn     drvn ref value={-5m*(v(sump)-v(sumn))}
gcmp     drvp ref value={2m*((v(sump)+v(sumn))/2-0.3)}
gcmn     drvn ref value={2m*((v(sump)+v(sumn))/2-0.3)}
routp    drvp ref 100k
routn    drvn ref 100k
coutp    drvp 0 1p
coutn    drvn 0 1p

rlp      loadp midp 10k
rln      loadn midn 10k
cmp      midp 0 100f
cmn      midn 0 100f
rfp      midp sump 10meg
rfn      midn sumn 10meg
rsp      sump half 10meg
rsn      sumn half 10meg
vhalf    half 0 0

vprbkp   drvp loadp dc 0 ac 0
vprbkn   drvn loadn dc 0 ac 0
iprbkp   0 loadp dc 0 ac 0
iprbkn   0 loadn dc 0 ac 0

.control
set probe = k
set drive = drv
set load = load
set probe_file = loop_known.dat
.endc
.include ../../benches/probe.inc

.end
