v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
T {bias  Cascoded bias mirrors and vcmx divider} -400 -230 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbncas}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbpcas}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcmx}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input diode: vbn unit, 10 uA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {vbp unit, 10 uA} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 20 190 0 0 {name=l19 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {cascode unit, 10 uA} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode replica diode} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R5 w=1u l=92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {24 kohm: 0.24 V under every cascode} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l27 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 1240 220 0 1 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP3 l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l31 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} -20 440 0 1 {name=l32 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 440 0 0 {name=l34 sig_type=std_logic lab=vdda}
T {vbpcas diode: 0.35 V across the top units} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l35 sig_type=std_logic lab=p4}
C {lab_pin.sym} 400 440 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 440 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MPC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 440 0 1 {name=l40 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=p4}
C {lab_pin.sym} 860 440 0 0 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MNC4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 440 0 1 {name=l44 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1280 470 0 0 {name=l45 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1280 440 0 0 {name=l46 sig_type=std_logic lab=vss}
T {vbn output: cascoded like the loads} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=n4}
C {lab_pin.sym} -20 660 0 1 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 660 0 0 {name=R1 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 630 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 690 0 0 {name=l52 sig_type=std_logic lab=r1}
T {divider unit 4.4 kohm: 33 mV droop at 10 uA} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=R2 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 630 0 0 {name=l53 sig_type=std_logic lab=r1}
C {lab_pin.sym} 840 690 0 0 {name=l54 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 1260 660 0 0 {name=R3 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 630 0 0 {name=l55 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1260 690 0 0 {name=l56 sig_type=std_logic lab=vcmx}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R4 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l57 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 0 910 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 880 0 0 {name=CX model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l59 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 420 910 0 0 {name=l60 sig_type=std_logic lab=vss}
T {vcmx decoupling 2 pF} 480 920 0 0 0.2 0.2 {}
C {capa.sym} 840 880 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 850 0 0 {name=l61 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 840 910 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate, vcmx to six stages} 900 920 0 0 0.2 0.2 {}
C {capa.sym} 1260 880 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 850 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 910 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate, vbn to six stages} 1320 920 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1070 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 1130 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate, vbp to six stages} 60 1140 0 0 0.2 0.2 {}
