* ============================================================================
* stage.spice
* Pipeline stage 2 to 6, half-scale MDAC
* ============================================================================

.subckt stage inp inn outp outn otap otan dhi dlo ps ps_b pse ph ph_b pr pr_b lat
+ vrefp vrefn vcm vcmx vbref vbn vbncas vbp vbpcas vdda vddd vss

* ----------------------------------------------------------------------------
* Gate drives
* ----------------------------------------------------------------------------

xbootp   inp  gp  ps ps_b vdda vss bootstrap
xbootn   inn  gn  ps ps_b vdda vss bootstrap
xboots   vcm  bs  ps ps_b vdda vss bootstrap
xbooth   vcm  bh  ph ph_b vdda vss bootstrap
xbootr   vcm  br  pr pr_b vdda vss bootstrap

* ----------------------------------------------------------------------------
* Sampling switches, 2 um per 100 fF
* ----------------------------------------------------------------------------

xsfp     inp  gp   cfp  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsap     inp  gp  csap  vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsbp     inp  gp  csbp  vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsfn     inn  gn   cfn  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsan     inn  gn  csan  vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsbn     inn  gn  csbn  vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* bottom plate, 1 um per 100 fF
xbpp     sump pse  vcmx vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xbpn     sumn pse  vcmx vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Flip-around array, 50 fF units
* ----------------------------------------------------------------------------

xcf1p    cfp  sump  cap_cmim w=5.72u l=5.72u m=1
xcf2p    cfp  sump  cap_cmim w=5.72u l=5.72u m=1
xcf1n    cfn  sumn  cap_cmim w=5.72u l=5.72u m=1
xcf2n    cfn  sumn  cap_cmim w=5.72u l=5.72u m=1
xcsap    csap sump  cap_cmim w=5.72u l=5.72u m=1
xcsbp    csbp sump  cap_cmim w=5.72u l=5.72u m=1
xcsan    csan sumn  cap_cmim w=5.72u l=5.72u m=1
xcsbn    csbn sumn  cap_cmim w=5.72u l=5.72u m=1

* ----------------------------------------------------------------------------
* Hold: feedback and DAC switches
* ----------------------------------------------------------------------------

* half of stage 1: every switch scales with the 50 fF units
xfbp     cfp  bh  outp  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xfbn     cfn  bh  outn  vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

xdapu    csap pa_u vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdapd    csap pa_d vrefn vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdbpu    csbp pb_u vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdbpd    csbp pb_d vrefn vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdanu    csan na_u vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdand    csan na_d vrefn vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdbnu    csbn nb_u vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdbnd    csbn nb_d vrefn vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* output short, half of stage 1's, against the kick of the next array
xshort   outp br  outn  vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ----------------------------------------------------------------------------

* vbref comes from the ota2 replica in the bias cell
xota     sumn sump  otap otan cmfb br vbn vbncas vbp vbpcas vdda vss ota2
xcmfb    outp outn  vcm  vbref cmfb bs bh vdda vss cmfb2

* ----------------------------------------------------------------------------
* Sub-ADC
* ----------------------------------------------------------------------------

xcnh     inp inn hilatp hilatn gp gn pse ph ph_b ps ps_b ph vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
xcnl     inp inn lolatp lolatn gp gn pse ph ps_b ph ph_b ps vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet

xcmph    hilatp hilatn lat dhi hiq_n hip hin vddd vss strongarm
xcmpl    lolatp lolatn lat dlo loq_n lop lon vddd vss strongarm

xdec     hip hin lop lon ph pa_u pa_d pb_u pb_d na_u na_d nb_u nb_d vddd vss decode

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* The leaf cells carry no wire loads, so every route of this stage is
* estimated here. Boot capacitor top plates are reached by hierarchical name.
cwsump   sump        vss  3f
cwsumn   sumn        vss  3f
cwoutp   outp        vss  12f
cwoutn   outn        vss  12f
cwcmfb   cmfb        vss  1f
cwgp     gp          vss  2f
cwgn     gn          vss  2f
cwbs     bs          vss  2f
cwbh     bh          vss  2f
cwbr     br          vss  2f
cwtopp   xbootp.top  vss  1f
cwtopn   xbootn.top  vss  1f
cwtops   xboots.top  vss  1f
cwtoph   xbooth.top  vss  1f
cwtopr   xbootr.top  vss  1f

.ends stage
