* ============================================================================
* supplies.inc
* Bench supplies, references and bias current
* ============================================================================

vvdda    vdda      0  {vdd}
vvddd    vddd      0  {vddd}

* references and common mode through 10 ohm
vvrefp   vrefp_src 0  0.85
vvrefn   vrefn_src 0  0.35
vvcm     vcm_src   0  0.6
rrefp    vrefp_src vrefp  10
rrefn    vrefn_src vrefn  10
rvcm     vcm_src   vcm    10

iibias   vdda      ibias  10u
