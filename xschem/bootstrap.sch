v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -800 -720 0 0 0.4 0.4 {}
T {bootstrap  Clock-bootstrapped switch gate drive} -800 -690 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -800 -660 0 0 0.4 0.4 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {opin.sym} -600 -260 0 0 {name=p2 lab=gate}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=ph}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=ph_b}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
N -250 -500 1300 -500 {lab=vdda}
N -250 500 1300 500 {lab=vss}
C {lab_pin.sym} -250 -500 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -250 500 0 0 {name=l2 sig_type=std_logic lab=vss}
T {slow release: bot is held until the gate is up} -220 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 0 0 {name=M11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -120 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 60 0 0 {name=M12 l=2.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L: current limit, gate on vdda} -100 80 0 0 0.2 0.2 {}
N -120 -330 -120 -500 {lab=}
N -120 -270 -120 -210 {lab=release}
N -120 -210 -120 -150 {lab=release}
N -120 -90 -120 30 {lab=slow}
C {lab_pin.sym} -120 30 0 1 {name=l3 sig_type=std_logic lab=slow}
N -120 90 -120 500 {lab=}
N -160 -300 -160 -210 {lab=}
N -160 -210 -160 -120 {lab=}
N -160 -210 -220 -210 {lab=}
C {lab_pin.sym} -220 -210 0 0 {name=l4 sig_type=std_logic lab=ph}
C {lab_pin.sym} -120 -300 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -120 -120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 60 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -120 -210 0 1 {name=l9 sig_type=std_logic lab=release}
T {input to bottom plate} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 200 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to vss} 340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 380 0 0 {name=l13 sig_type=std_logic lab=release}
C {lab_pin.sym} 320 380 0 1 {name=l14 sig_type=std_logic lab=vss}
N 320 410 320 500 {lab=}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
T {boot cap 730 fF: under 10% sharing loss} 520 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharge top plate while off} 340 -360 0 0 0.2 0.2 {}
N 500 -330 500 -500 {lab=}
N 500 -270 500 -180 {lab=top}
N 500 -180 500 -30 {lab=top}
C {lab_pin.sym} 460 -300 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 -300 0 1 {name=l16 sig_type=std_logic lab=top}
N 500 30 500 280 {lab=bot}
N 120 230 120 280 {lab=bot}
N 120 280 320 280 {lab=bot}
N 320 280 500 280 {lab=bot}
N 320 350 320 280 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -150 0 1 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {top plate onto gate: 2 um keeps gate load low} 740 -230 0 0 0.2 0.2 {}
N 500 -180 700 -180 {lab=top}
C {lab_pin.sym} 700 -150 0 0 {name=l17 sig_type=std_logic lab=top}
N 700 -120 700 0 {lab=gate}
N 700 0 1200 0 {lab=gate}
C {lab_pin.sym} 1200 0 0 1 {name=l18 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 120 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x high while off, to bot while on} 1100 -360 0 0 0.2 0.2 {}
N 900 -330 900 -500 {lab=}
N 740 -150 900 -150 {lab=x}
N 900 -270 900 -150 {lab=x}
N 900 -150 900 60 {lab=x}
N 900 60 1080 60 {lab=x}
N 1080 60 1080 90 {lab=x}
N 900 60 900 90 {lab=x}
N 900 150 900 280 {lab=bot}
N 900 280 1080 280 {lab=bot}
N 1080 280 1080 150 {lab=bot}
N 500 280 900 280 {lab=bot}
C {lab_pin.sym} 860 -300 0 0 {name=l19 sig_type=std_logic lab=ph}
C {lab_pin.sym} 900 -300 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 120 0 0 {name=l21 sig_type=std_logic lab=ph}
C {lab_pin.sym} 900 120 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 120 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1080 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -150 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 -180 0 0 {name=l26 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 280 0 0 {name=l27 sig_type=std_logic lab=bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=M9 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M8 protects M9 from in + vdda} 1240 150 0 0 0.2 0.2 {}
T {gate low within 100 ps at ss} 1240 420 0 0 0.2 0.2 {}
N 1200 0 1220 0 {lab=gate}
N 1220 0 1220 170 {lab=gate}
N 1220 230 1220 350 {lab=mid}
C {lab_pin.sym} 1220 350 0 0 {name=l28 sig_type=std_logic lab=mid}
N 1220 410 1220 500 {lab=}
C {lab_pin.sym} 1180 200 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 380 0 0 {name=l31 sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 1220 380 0 1 {name=l32 sig_type=std_logic lab=vss}
