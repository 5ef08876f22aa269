* model_networks: comparator networks with known Cb flips

* +2: one unit flips up on the p side and down on the n side; -4: both units
* flip the other way; 0: every plate stays at vrefn
.subckt known inp inn a b c d e f gp gn pse ph ph_b ps ps_b vrefp vrefn vcmx vdda vss
xone   inp inn a b gp gn pse ph ph_b ps ps_b ph vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
xtwo   inp inn c d gp gn pse ph ps_b ph ph_b ps ps_b ph ph_b ps vrefp vrefn vcmx vdda vss compnet
xzero  inp inn e f gp gn pse ph vdda vdda vdda vdda vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
.ends known

* both switches of one plate on in hold
.subckt shorted inp inn a b gp gn pse ph ph_b ps ps_b vrefp vrefn vcmx vdda vss
xone   inp inn a b gp gn pse ph vss ph ps_b ph vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
.ends shorted

* both switches of one plate off
.subckt floating inp inn a b gp gn pse ph ph_b ps ps_b vrefp vrefn vcmx vdda vss
xone   inp inn a b gp gn pse ph ph_b ps ps_b ph vdda vss vdda vdda vrefp vrefn vcmx vdda vss compnet
.ends floating

* a gate on a node that is no phase
.subckt unknown_gate inp inn a b gp gn pse ph ph_b ps ps_b vrefp vrefn vcmx vdda vss
xone   inp inn a b gp gn pse ph lat ps ps_b ph vdda vdda vdda vdda vrefp vrefn vcmx vdda vss compnet
.ends unknown_gate
