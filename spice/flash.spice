* ==========================================================
* flash.spice
* Two-bit final flash of the pipeline
* ==========================================================

.subckt flash inp inn d0 d1 d2 ps ps_b pse ph ph_b lat vrefp vrefn vcmx vdda vddd vss

* boosted input gates
Xboostp  inp  gp  ps  ps_b  vdda  vss  bootstrap
Xboostn  inn  gn  ps  ps_b  vdda  vss  bootstrap

* wire estimates: gate lines to three networks, boot capacitor top plates
cwgp     gp           vss  5f
cwgn     gn           vss  5f
cwtopp   xboostp.top  vss  1f
cwtopn   xboostn.top  vss  1f

* threshold -Vref/2
Xnet0    inp inn latp0 latn0 gp gn pse ph  ps_b ph   ph_b ps  ps_b ph   ph_b ps   vrefp vrefn vcmx vdda vss  compnet
Xlatch0  latp0 latn0 lat d0 d0_b dec0p dec0n vddd vss  strongarm

* threshold 0
Xnet1    inp inn latp1 latn1 gp gn pse ph  vddd vddd vddd vddd vddd vddd vddd vddd  vrefp vrefn vcmx vdda vss  compnet
Xlatch1  latp1 latn1 lat d1 d1_b dec1p dec1n vddd vss  strongarm

* threshold +Vref/2
Xnet2    inp inn latp2 latn2 gp gn pse ph  ph_b ps   ps_b ph  ph_b ps   ps_b ph   vrefp vrefn vcmx vdda vss  compnet
Xlatch2  latp2 latn2 lat d2 d2_b dec2p dec2n vddd vss  strongarm

.ends flash
