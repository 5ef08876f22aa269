v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -800 -840 0 0 0.4 0.4 {}
T {cmfb1  Switched-capacitor CMFB of ota1} -800 -810 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -800 -780 0 0 0.4 0.4 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=outp}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=outn}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=vbref}
C {opin.sym} -600 0 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -600 40 0 0 {name=p6 lab=phs}
C {ipin.sym} -600 80 0 0 {name=p7 lab=phh}
C {iopin.sym} -600 120 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -440 2 0 {name=MS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -290 0 0 {name=CS1 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=MS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -250 0 0 {name=CA1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
N -200 -500 120 -500 {lab=outp}
N 120 -500 1100 -500 {lab=outp}
C {lab_pin.sym} -200 -500 0 0 {name=l1 sig_type=std_logic lab=outp}
N 120 -470 120 -500 {lab=}
N 120 -410 120 -380 {lab=tp}
N 120 -380 320 -380 {lab=tp}
N 320 -380 500 -380 {lab=tp}
N 320 -350 320 -380 {lab=}
N 500 -320 500 -380 {lab=}
N 500 -260 500 -200 {lab=bp}
N 500 -200 720 -200 {lab=bp}
N 720 -200 920 -200 {lab=bp}
N 720 -170 720 -200 {lab=}
N 920 -170 920 -200 {lab=}
N 920 -110 920 0 {lab=}
N 1100 -280 1100 -500 {lab=}
N 1100 -220 1100 0 {lab=}
C {lab_pin.sym} 500 -380 0 1 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} 500 -200 0 1 {name=l3 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 -290 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 -110 0 1 {name=l5 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 160 -440 0 1 {name=l6 sig_type=std_logic lab=phs}
C {lab_pin.sym} 120 -440 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -320 0 0 {name=l8 sig_type=std_logic lab=phh}
C {lab_pin.sym} 320 -320 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -140 0 0 {name=l10 sig_type=std_logic lab=phh}
C {lab_pin.sym} 720 -140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -140 0 0 {name=l12 sig_type=std_logic lab=phs}
C {lab_pin.sym} 920 -140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 320 2 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 290 2 0 {name=CS2 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 140 2 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 140 2 0 {name=MS8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 250 2 0 {name=CA2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
N -200 500 120 500 {lab=outn}
N 120 500 1100 500 {lab=outn}
C {lab_pin.sym} -200 500 0 0 {name=l14 sig_type=std_logic lab=outn}
N 120 470 120 500 {lab=}
N 120 410 120 380 {lab=tn}
N 120 380 320 380 {lab=tn}
N 320 380 500 380 {lab=tn}
N 320 350 320 380 {lab=}
N 500 320 500 380 {lab=}
N 500 260 500 200 {lab=bn}
N 500 200 720 200 {lab=bn}
N 720 200 920 200 {lab=bn}
N 720 170 720 200 {lab=}
N 920 170 920 200 {lab=}
N 920 110 920 0 {lab=}
N 1100 280 1100 500 {lab=}
N 1100 220 1100 0 {lab=}
C {lab_pin.sym} 500 380 0 1 {name=l15 sig_type=std_logic lab=tn}
C {lab_pin.sym} 500 200 0 1 {name=l16 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 290 0 1 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 110 0 1 {name=l18 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 80 440 0 0 {name=l19 sig_type=std_logic lab=phs}
C {lab_pin.sym} 120 440 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 320 0 1 {name=l21 sig_type=std_logic lab=phh}
C {lab_pin.sym} 320 320 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 140 0 1 {name=l23 sig_type=std_logic lab=phh}
C {lab_pin.sym} 720 140 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 140 0 1 {name=l25 sig_type=std_logic lab=phs}
C {lab_pin.sym} 920 140 0 0 {name=l26 sig_type=std_logic lab=vss}
N 920 0 1100 0 {lab=cmfb}
N 1100 0 1270 0 {lab=cmfb}
N 1270 0 1400 0 {lab=cmfb}
C {lab_pin.sym} 1400 0 0 1 {name=l27 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MDUM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 70 1270 0 {lab=}
N 1270 130 1330 130 {lab=}
N 1330 130 1330 0 {lab=}
C {lab_pin.sym} 1230 100 0 0 {name=l28 sig_type=std_logic lab=phh}
C {lab_pin.sym} 1270 100 0 1 {name=l29 sig_type=std_logic lab=vss}
T {sense caps on the outputs, refresh caps charged to vcm - vbref in hold and} -200 -620 0 0 0.2 0.2 {}
T {shared with them while the stage samples} -200 -590 0 0 0.2 0.2 {}
T {sense 60 fF, small against the load} 1140 -300 0 0 0.2 0.2 {}
T {refresh 240 fF, four sense caps: the error falls to a fifth each period} 540 -330 0 0 0.2 0.2 {}
T {switches 0.6 um: at 0.3 um the refresh and the sharing were left incomplete each phase at 85 C} 140 -470 0 0 0.2 0.2 {}
T {dummy as wide as MS7: takes back the charge MS7, MS8 leave on cmfb} 1300 180 0 0 0.2 0.2 {}
