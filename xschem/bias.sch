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
C {opin.sym} -400 240 0 0 {name=p9 lab=vbref1}
C {opin.sym} -400 280 0 0 {name=p10 lab=vbref2}
C {iopin.sym} -400 320 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 360 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input diode 2u/1u at 10 uA: short L keeps the ibias node fast} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {vbp diode: 8 units, 80 uA, so the vbp line settles in tens of ns} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 20 190 0 0 {name=l19 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {vbncas branch: 4 units, 40 uA} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 400 220 0 1 {name=l22 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode replica diode, 4 units} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R5 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {6 kohm: 0.24 V under every cascode at 40 uA} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l27 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 1240 220 0 1 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP3 l=2u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l31 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} -20 440 0 1 {name=l32 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 440 0 0 {name=l34 sig_type=std_logic lab=vdda}
T {vbpcas diode, 2 units at 20 uA: 0.35 V across the top units} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MP4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l35 sig_type=std_logic lab=p4}
C {lab_pin.sym} 400 440 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 440 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MPC4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 440 0 1 {name=l40 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=p4}
C {lab_pin.sym} 860 440 0 0 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MNC4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 440 0 1 {name=l44 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1280 470 0 0 {name=l45 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1280 440 0 0 {name=l46 sig_type=std_logic lab=vss}
T {vbn output: 8 units cascoded like the loads, 80 uA} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN4 l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {replica of one ota1 half: vbref1 is the cmfb level at which its tail and loads balance} 0 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MAT1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l_MAT1_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l_MAT1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1430 0 1 {name=l_MAT1_d sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 1400 0 1 {name=l_MAT1_b sig_type=std_logic lab=vdda}
T {half of each ota1 device: same densities and voltages} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MAT2 l=0.5u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l_MAT2_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 1400 0 0 {name=l_MAT2_g sig_type=std_logic lab=vcmt1}
C {lab_pin.sym} 440 1430 0 1 {name=l_MAT2_d sig_type=std_logic lab=tail1}
C {lab_pin.sym} 440 1400 0 1 {name=l_MAT2_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MAD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l_MAD_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1400 0 0 {name=l_MAD_g sig_type=std_logic lab=vcmt1}
C {lab_pin.sym} 860 1430 0 1 {name=l_MAD_d sig_type=std_logic lab=vcmt1}
C {lab_pin.sym} 860 1400 0 1 {name=l_MAD_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=MAC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l_MAC_d sig_type=std_logic lab=vcmc1}
C {lab_pin.sym} 1240 1400 0 0 {name=l_MAC_g sig_type=std_logic lab=vbref1}
C {lab_pin.sym} 1280 1430 0 1 {name=l_MAC_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1400 0 1 {name=l_MAC_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MACC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l_MACC_d sig_type=std_logic lab=vcmt1}
C {lab_pin.sym} -20 1620 0 0 {name=l_MACC_g sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 1650 0 1 {name=l_MACC_s sig_type=std_logic lab=vcmc1}
C {lab_pin.sym} 20 1620 0 1 {name=l_MACC_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1620 0 0 {name=MAP l=0.4u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l_MAP_s sig_type=std_logic lab=tail1}
C {lab_pin.sym} 400 1620 0 0 {name=l_MAP_g sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 440 1650 0 1 {name=l_MAP_d sig_type=std_logic lab=dp1}
C {lab_pin.sym} 440 1620 0 1 {name=l_MAP_b sig_type=std_logic lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1620 0 0 {name=MAQ l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l_MAQ_s sig_type=std_logic lab=dp1}
C {lab_pin.sym} 820 1620 0 0 {name=l_MAQ_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1650 0 1 {name=l_MAQ_d sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 1620 0 1 {name=l_MAQ_b sig_type=std_logic lab=dp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1620 0 0 {name=MAL l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l_MAL_d sig_type=std_logic lab=y1}
C {lab_pin.sym} 1240 1620 0 0 {name=l_MAL_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1650 0 1 {name=l_MAL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1620 0 1 {name=l_MAL_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MAK l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l_MAK_d sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 1840 0 0 {name=l_MAK_g sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 1870 0 1 {name=l_MAK_s sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 1840 0 1 {name=l_MAK_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1840 0 0 {name=MAO l=0.3u w=10.92u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1810 0 1 {name=l_MAO_d sig_type=std_logic lab=co1}
C {lab_pin.sym} 400 1840 0 0 {name=l_MAO_g sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 1870 0 1 {name=l_MAO_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1840 0 1 {name=l_MAO_b sig_type=std_logic lab=vss}
T {second stage at 80 uA: keeps x at the MO gate level} 460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1840 0 0 {name=MAOC l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1810 0 1 {name=l_MAOC_d sig_type=std_logic lab=vbref1}
C {lab_pin.sym} 820 1840 0 0 {name=l_MAOC_g sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 860 1870 0 1 {name=l_MAOC_s sig_type=std_logic lab=co1}
C {lab_pin.sym} 860 1840 0 1 {name=l_MAOC_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1840 0 0 {name=MAOL l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1810 0 1 {name=l_MAOL_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1840 0 0 {name=l_MAOL_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1870 0 1 {name=l_MAOL_d sig_type=std_logic lab=vbref1}
C {lab_pin.sym} 1280 1840 0 1 {name=l_MAOL_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 0 2060 0 0 {name=RAZ w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2030 0 0 {name=l_RAZ_p sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 2090 0 0 {name=l_RAZ_m sig_type=std_logic lab=z1}
T {1.6 kohm, near 1/gm of MAO: a larger value leaves the loop gain flat near 0 dB up to 1 GHz} 40 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2060 0 0 {name=CAC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l_CAC_p sig_type=std_logic lab=z1}
C {lab_pin.sym} 420 2090 0 0 {name=l_CAC_m sig_type=std_logic lab=vbref1}
T {Miller 490 fF: 64 deg, 10 dB gain margin with or without the refresh load} 460 2000 0 0 0.2 0.2 {}
T {replica of one ota2 half} 0 2280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MBT1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_MBT1_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2400 0 0 {name=l_MBT1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2430 0 1 {name=l_MBT1_d sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 2400 0 1 {name=l_MBT1_b sig_type=std_logic lab=vdda}
T {half of each ota2 device} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=MBT2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l_MBT2_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 2400 0 0 {name=l_MBT2_g sig_type=std_logic lab=vcmt2}
C {lab_pin.sym} 440 2430 0 1 {name=l_MBT2_d sig_type=std_logic lab=tail2}
C {lab_pin.sym} 440 2400 0 1 {name=l_MBT2_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=MBD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l_MBD_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 2400 0 0 {name=l_MBD_g sig_type=std_logic lab=vcmt2}
C {lab_pin.sym} 860 2430 0 1 {name=l_MBD_d sig_type=std_logic lab=vcmt2}
C {lab_pin.sym} 860 2400 0 1 {name=l_MBD_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=MBC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l_MBC_d sig_type=std_logic lab=vcmc2}
C {lab_pin.sym} 1240 2400 0 0 {name=l_MBC_g sig_type=std_logic lab=vbref2}
C {lab_pin.sym} 1280 2430 0 1 {name=l_MBC_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2400 0 1 {name=l_MBC_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MBCC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l_MBCC_d sig_type=std_logic lab=vcmt2}
C {lab_pin.sym} -20 2620 0 0 {name=l_MBCC_g sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 2650 0 1 {name=l_MBCC_s sig_type=std_logic lab=vcmc2}
C {lab_pin.sym} 20 2620 0 1 {name=l_MBCC_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2620 0 0 {name=MBP l=0.4u w=11.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2590 0 1 {name=l_MBP_s sig_type=std_logic lab=tail2}
C {lab_pin.sym} 400 2620 0 0 {name=l_MBP_g sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 440 2650 0 1 {name=l_MBP_d sig_type=std_logic lab=dp2}
C {lab_pin.sym} 440 2620 0 1 {name=l_MBP_b sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2620 0 0 {name=MBQ l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2590 0 1 {name=l_MBQ_s sig_type=std_logic lab=dp2}
C {lab_pin.sym} 820 2620 0 0 {name=l_MBQ_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2650 0 1 {name=l_MBQ_d sig_type=std_logic lab=x2}
C {lab_pin.sym} 860 2620 0 1 {name=l_MBQ_b sig_type=std_logic lab=dp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2620 0 0 {name=MBL l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2590 0 1 {name=l_MBL_d sig_type=std_logic lab=y2}
C {lab_pin.sym} 1240 2620 0 0 {name=l_MBL_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 2650 0 1 {name=l_MBL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2620 0 1 {name=l_MBL_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=MBK l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l_MBK_d sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 2840 0 0 {name=l_MBK_g sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 20 2870 0 1 {name=l_MBK_s sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 2840 0 1 {name=l_MBK_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2840 0 0 {name=MBO l=0.3u w=5.46u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2810 0 1 {name=l_MBO_d sig_type=std_logic lab=co2}
C {lab_pin.sym} 400 2840 0 0 {name=l_MBO_g sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 2870 0 1 {name=l_MBO_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2840 0 1 {name=l_MBO_b sig_type=std_logic lab=vss}
T {second stage at 40 uA} 460 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2840 0 0 {name=MBOC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2810 0 1 {name=l_MBOC_d sig_type=std_logic lab=vbref2}
C {lab_pin.sym} 820 2840 0 0 {name=l_MBOC_g sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 860 2870 0 1 {name=l_MBOC_s sig_type=std_logic lab=co2}
C {lab_pin.sym} 860 2840 0 1 {name=l_MBOC_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2840 0 0 {name=MBOL l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2810 0 1 {name=l_MBOL_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 2840 0 0 {name=l_MBOL_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 2870 0 1 {name=l_MBOL_d sig_type=std_logic lab=vbref2}
C {lab_pin.sym} 1280 2840 0 1 {name=l_MBOL_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 0 3060 0 0 {name=RBZ w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3030 0 0 {name=l_RBZ_p sig_type=std_logic lab=x2}
C {lab_pin.sym} 0 3090 0 0 {name=l_RBZ_m sig_type=std_logic lab=z2}
T {3.1 kohm, near 1/gm of MBO} 40 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3060 0 0 {name=CBC model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3030 0 0 {name=l_CBC_p sig_type=std_logic lab=z2}
C {lab_pin.sym} 420 3090 0 0 {name=l_CBC_m sig_type=std_logic lab=vbref2}
T {Miller 250 fF: 63 deg, 13 dB gain margin with or without the refresh load} 460 3000 0 0 0.2 0.2 {}
