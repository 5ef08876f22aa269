* replica_bias.spice: a bias subcircuit in the form xschem writes
.subckt other a b
R1 a b 1k
.ends
.subckt bias ibias vbn vbncas vbp vbpcas vcmx vbref1 vbref2 vdda vss
XMAC vcmc1 vbref1 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMAO co1 x1 vss vss sg13_lv_nmos w=10.92u l=0.3u ng=4 m=1
XMAOC vbref1 vbncas co1 vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMBC vcmc2 vbref2 vss vss sg13_lv_nmos
+ w=1u l=4u ng=1 m=1
XMBOC vbref2 vbncas co2 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends
