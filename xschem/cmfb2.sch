v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
T {cmfb2  Switched-capacitor CMFB of ota2} -400 -230 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbref}
C {opin.sym} -400 160 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phs}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phh}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=cmfb}
T {sense 30 fF, small against the load} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CA2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CS1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=tp}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=bp}
T {refresh 120 fF, four sense caps: the error falls to a fifth each period} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CS2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 220 0 1 {name=l10 sig_type=std_logic lab=phh}
C {lab_pin.sym} 20 250 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {switch: minimum size, little charge} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l13 sig_type=std_logic lab=tn}
C {lab_pin.sym} 400 220 0 1 {name=l14 sig_type=std_logic lab=phh}
C {lab_pin.sym} 440 250 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 220 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 220 0 1 {name=l18 sig_type=std_logic lab=phh}
C {lab_pin.sym} 860 250 0 0 {name=l19 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 860 220 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l21 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1240 220 0 1 {name=l22 sig_type=std_logic lab=phh}
C {lab_pin.sym} 1280 250 0 0 {name=l23 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1280 220 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l25 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 440 0 1 {name=l26 sig_type=std_logic lab=phs}
C {lab_pin.sym} 20 470 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 440 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l29 sig_type=std_logic lab=tn}
C {lab_pin.sym} 400 440 0 1 {name=l30 sig_type=std_logic lab=phs}
C {lab_pin.sym} 440 470 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 440 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l33 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 440 0 1 {name=l34 sig_type=std_logic lab=phs}
C {lab_pin.sym} 860 470 0 0 {name=l35 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 860 440 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1240 440 0 1 {name=l38 sig_type=std_logic lab=phs}
C {lab_pin.sym} 1280 470 0 0 {name=l39 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 440 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MDUM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_MDUM_d sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 660 0 0 {name=l_MDUM_g sig_type=std_logic lab=phh}
C {lab_pin.sym} 20 690 0 1 {name=l_MDUM_s sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 660 0 1 {name=l_MDUM_b sig_type=std_logic lab=vss}
T {dummy as wide as MS7: takes back the charge MS7, MS8 leave on cmfb} 40 600 0 0 0.2 0.2 {}
