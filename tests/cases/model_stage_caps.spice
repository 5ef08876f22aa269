* model_stage_caps: a flip-around array with known capacitors

.subckt half inp outp sump cfp csap csbp cmfb vss
xcf1     cfp  sump  cap_cmim w=10u l=10u m=1
xcf2     cfp  sump  cap_cmim w=10u l=10u m=1
xcsa     csap sump  cap_cmim w=10u l=10u m=1
xcsb     csbp sump
+        cap_cmim w=10u l=10u m=1
xca      outp cmfb  cap_cmim w=5u l=4u m=1
cwsump   sump vss   3f
cwoutp   outp vss   12f
.ends half

.subckt doubled a b
xc       a b cap_cmim w=10u l=10u m=2
.ends doubled
