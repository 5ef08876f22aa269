v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
T {ota2  Two-stage Miller OTA of stages 2 to 6} -400 -230 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 440 0 0 {name=p12 lab=rst}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbncas}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbpcas}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {fixed tail: 2 vbp units, 20 uA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MT2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vcmtail}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {cm tail: 2x the diode, 20 uA} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MD l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=vcmtail}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vcmtail}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {cm mirror diode: short L, fast pole} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cm control: 1 vbn unit, 10 uA at cmfb = vbn} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MCC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=vcmtail}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {cascode so MC copies the loads} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MP1 l=0.4u w=11.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 190 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=tail}
T {pair: 4.6 um2 for offset, 20 uA each} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP2 l=0.4u w=11.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l25 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 190 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MQ1 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1240 220 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 190 0 0 {name=l31 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=dp}
T {pair cascode, gate at vss: keeps stage-1 swings off the inputs} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MQ2 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=ML1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=yp}
C {lab_pin.sym} 400 440 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {load: 2 vbn units, long L for low gm} 480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=ML2 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=yn}
C {lab_pin.sym} 820 440 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MK1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vss}
T {load cascode: 2 units, 0.24 V below} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MK2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=yn}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MO1 l=0.3u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=cp}
C {lab_pin.sym} 400 660 0 1 {name=l54 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vss}
T {second stage: 110 uA, short L for a high Rz pole} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MO2 l=0.3u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 820 660 0 1 {name=l58 sig_type=std_logic lab=xn}
C {lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MOC1 l=0.5u w=11u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 660 0 1 {name=l62 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {output cascode: 2x bias density, source near 0.2 V} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MOC2 l=0.5u w=11u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MOL1 l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 880 0 1 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 850 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {output load: 11 vbp units, 110 uA for 250 V/us} 480 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MOL2 l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 880 0 1 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 850 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 1260 880 0 0 {name=RZ1 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 850 0 0 {name=l77 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1260 910 0 0 {name=l78 sig_type=std_logic lab=zp}
T {nulling 7.4 kohm: zero near the output pole} 1320 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RZ2 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l79 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 1130 0 0 {name=l80 sig_type=std_logic lab=zn}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=CC1 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l81 sig_type=std_logic lab=zp}
C {lab_pin.sym} 420 1130 0 0 {name=l82 sig_type=std_logic lab=outp}
T {Miller 92 fF: 67 deg at ff hot} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1100 0 0 {name=CC2 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l83 sig_type=std_logic lab=zn}
C {lab_pin.sym} 840 1130 0 0 {name=l84 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1320 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l_MR_d sig_type=std_logic lab=xp}
C {lab_pin.sym} 400 1320 0 0 {name=l_MR_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 440 1350 0 1 {name=l_MR_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 440 1320 0 1 {name=l_MR_b sig_type=std_logic lab=vss}
T {short xp to xn while sampling: 1 kohm at the boosted gate} 460 1260 0 0 0.2 0.2 {}
