* amplifiers: ota1 and ota2 in their hold loops, offsets and output noise

* ============================================================================
* amplifiers.sp
* Amplifier offsets and hold-phase output noise
* ============================================================================

.include "@header@"
.include "@netlist@"
.include "@root@/benches/supplies.inc"

xbias    ibias vbn vbncas vbp vbpcas vcmx vbref1 vbref2 vdda 0 bias

* ----------------------------------------------------------------------------
* Hold loops
* ----------------------------------------------------------------------------

* Each amplifier sees its stage's feedback and sampling capacitors, the
* summing-node wiring and the next stage as load. The DAC plates share one
* source, the reference of the noise analysis. A hold loop has no DC path
* of its own, so 1 TH chokes tie the summing nodes and the CMFB node to
* servos that stand in for the sampled charge. They are open at every
* frequency of the noise analysis.
.param choke = 1e12

.subckt hold1 outp outn dac vbn vbncas vbp vbpcas vcmx vbref vcm vdda
xota     sumn sump outp outn cmfb 0 vbn vbncas vbp vbpcas vdda 0 ota1
cfp      outp sump  @cf1@
cfn      outn sumn  @cf1@
csp      sump dac   @cs1@
csn      sumn dac   @cs1@
cpp      sump 0     @cp1@
cpn      sumn 0     @cp1@
cap      outp cmfb  @cm1@
can      outn cmfb  @cm1@
clp      outp 0     @cl1@
cln      outn 0     @cl1@
lsp      sump flp   {choke}
lsn      sumn fln   {choke}
lcm      cmfb flc   {choke}
esp      flp  0  vol='v(vcmx) + 0.5*(v(outp) - v(outn))'
esn      fln  0  vol='v(vcmx) - 0.5*(v(outp) - v(outn))'
ecm      flc  0  vol='max(v(vbref) + (v(outp) + v(outn))/2 - v(vcm), 0.4)'
.ends hold1

.subckt hold2 outp outn dac vbn vbncas vbp vbpcas vcmx vbref vcm vdda
xota     sumn sump outp outn cmfb 0 vbn vbncas vbp vbpcas vdda 0 ota2
cfp      outp sump  @cf2@
cfn      outn sumn  @cf2@
csp      sump dac   @cs2@
csn      sumn dac   @cs2@
cpp      sump 0     @cp2@
cpn      sumn 0     @cp2@
cap      outp cmfb  @cm2@
can      outn cmfb  @cm2@
clp      outp 0     @cl2@
cln      outn 0     @cl2@
lsp      sump flp   {choke}
lsn      sumn fln   {choke}
lcm      cmfb flc   {choke}
esp      flp  0  vol='v(vcmx) + 0.5*(v(outp) - v(outn))'
esn      fln  0  vol='v(vcmx) - 0.5*(v(outp) - v(outn))'
ecm      flc  0  vol='max(v(vbref) + (v(outp) + v(outn))/2 - v(vcm), 0.4)'
.ends hold2

* stage 1, then stages 2 to 6, each with its own mismatch draw
vdac1    dac1  0  dc 0.6 ac 1
x1       o1p o1n dac1 vbn vbncas vbp vbpcas vcmx vbref1 vcm vdda hold1
vdac2    dac2  0  dc 0.6 ac 1
x2       o2p o2n dac2 vbn vbncas vbp vbpcas vcmx vbref2 vcm vdda hold2
vdac3    dac3  0  dc 0.6
x3       o3p o3n dac3 vbn vbncas vbp vbpcas vcmx vbref2 vcm vdda hold2
vdac4    dac4  0  dc 0.6
x4       o4p o4n dac4 vbn vbncas vbp vbpcas vcmx vbref2 vcm vdda hold2
vdac5    dac5  0  dc 0.6
x5       o5p o5n dac5 vbn vbncas vbp vbpcas vcmx vbref2 vcm vdda hold2
vdac6    dac6  0  dc 0.6
x6       o6p o6n dac6 vbn vbncas vbp vbpcas vcmx vbref2 vcm vdda hold2

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(o3p)=0.6 v(o3n)=0.6
+        v(o4p)=0.6 v(o4n)=0.6 v(o5p)=0.6 v(o5n)=0.6 v(o6p)=0.6 v(o6n)=0.6

* Some mismatch draws leave direct Newton and the later steps without an
* operating point (tt sample 1 of one CI run), so gmin stepping goes first.
.option noopiter

.control
set num_threads=1
op

* offset at each amplifier input, as the servo holds its outputs together
let offset1 = v(x1.sump) - v(x1.sumn)
let offset2 = v(x2.sump) - v(x2.sumn)
let offset3 = v(x3.sump) - v(x3.sumn)
let offset4 = v(x4.sump) - v(x4.sumn)
let offset5 = v(x5.sump) - v(x5.sumn)
let offset6 = v(x6.sump) - v(x6.sumn)
let common1 = (v(o1p) + v(o1n))/2
let common2 = (v(o2p) + v(o2n))/2
print offset1 offset2 offset3 offset4 offset5 offset6 common1 common2

noise v(o1p, o1n) vdac1 dec 20 1k 20g
setplot noise2
let noise1 = onoise_total
print noise1
noise v(o2p, o2n) vdac2 dec 20 1k 20g
setplot noise4
let noise2 = onoise_total
print noise2
echo "amplifiers: done"
.endc

.end
