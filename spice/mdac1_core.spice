* ============================================================================
* mdac1_core.spice
* First-stage MDAC with its comparator sampling networks
* ============================================================================

* otap/otan are the amplifier outputs; the converter ties them to outp/outn,
* and the loop bench opens the loop between them.

.subckt mdac1_core inp inn outp outn otap otan hilatp hilatn lolatp lolatn
+ pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d ps ps_b pse ph ph_b pr pr_b
+ vrefp vrefn vcm vcmx vbref vbn vbncas vbp vbpcas vdda vss

* ----------------------------------------------------------------------------
* Gate drives
* ----------------------------------------------------------------------------

* input switches, from the signal
xbootp   inp  gp  ps ps_b vdda vss bootstrap
xbootn   inn  gn  ps ps_b vdda vss bootstrap

* CMFB and feedback switches, from vcm
xboots   vcm  bs  ps ps_b vdda vss bootstrap
xbooth   vcm  bh  ph ph_b vdda vss bootstrap

* amplifier reset, from vcm: on while sampling and released only after bh
* is up, so the loop is closed before the outputs leave the short
xbootr   vcm  br  pr pr_b vdda vss bootstrap

* ----------------------------------------------------------------------------
* Sampling switches, 2 um per 100 fF
* ----------------------------------------------------------------------------

xsfp     inp  gp   cfp  vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsap     inp  gp  csap  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsbp     inp  gp  csbp  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsfn     inn  gn   cfn  vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsan     inn  gn  csan  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsbn     inn  gn  csbn  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* bottom plate at vcmx, 1 um per 100 fF, opened first by pse
xbpp     sump pse  vcmx vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xbpn     sumn pse  vcmx vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* ----------------------------------------------------------------------------
* Flip-around array, 100 fF units
* ----------------------------------------------------------------------------

* Cf, two units per side
xcf1p    cfp  sump  cap_cmim w=8.11u l=8.11u m=1
xcf2p    cfp  sump  cap_cmim w=8.11u l=8.11u m=1
xcf1n    cfn  sumn  cap_cmim w=8.11u l=8.11u m=1
xcf2n    cfn  sumn  cap_cmim w=8.11u l=8.11u m=1

* Cs, split into halves a and b for the three DAC levels
xcsap    csap sump  cap_cmim w=8.11u l=8.11u m=1
xcsbp    csbp sump  cap_cmim w=8.11u l=8.11u m=1
xcsan    csan sumn  cap_cmim w=8.11u l=8.11u m=1
xcsbn    csbn sumn  cap_cmim w=8.11u l=8.11u m=1

* ----------------------------------------------------------------------------
* Hold: feedback and DAC switches
* ----------------------------------------------------------------------------

* feedback switch inside the loop, about 150 ohm at Vgs 1.2 V
xfbp     cfp  bh  outp  vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xfbn     cfn  bh  outn  vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* DAC to vrefp (PMOS, 0.85 V source) and vrefn (NMOS): about 100 ps
* with a 100 fF half, inside the loop but far above its crossover
xdapu    csap pa_u vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdapd    csap pa_d vrefn vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdbpu    csbp pb_u vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdbpd    csbp pb_d vrefn vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdanu    csan na_u vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdand    csan na_d vrefn vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdbnu    csbn nb_u vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdbnd    csbn nb_d vrefn vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* output short on the reset phase, so every hold starts from zero. At 8 um
* it also holds down the kick of the stage-2 array, which carries the last
* input of stage 2 onto these outputs when it starts to sample.
xshort   outp br  outn  vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ----------------------------------------------------------------------------

* Summing nodes drive the inverting sides, so the residue follows the input.
* vbref is the replica level at which ota1's tail and loads balance, so the
* settled output common mode lands on vcm.
xota     sumn sump  otap otan cmfb br vbn vbncas vbp vbpcas vdda vss ota1
xcmfb    outp outn  vcm  vbref cmfb bs bh vdda vss cmfb1

* ----------------------------------------------------------------------------
* Comparator sampling networks, two 25 fF units per comparator
* ----------------------------------------------------------------------------

* hi (+Vref/4): Cb unit 1 p plate vrefn to vrefp, n plate the reverse
xcnh1    inp inn hilatp hilatn gp gn pse ph ph_b ps ps_b ph vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
xcnh2    inp inn hilatp hilatn gp gn pse ph ph_b ps ps_b ph vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet

* lo (-Vref/4): unit 1 flips the other way
xcnl1    inp inn lolatp lolatn gp gn pse ph ps_b ph ph_b ps vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
xcnl2    inp inn lolatp lolatn gp gn pse ph ps_b ph ph_b ps vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet

.ends mdac1_core
