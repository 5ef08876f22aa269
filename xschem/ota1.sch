v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -800 -920 0 0 0.4 0.4 {}
T {ota1  Two-stage Miller OTA of stage 1} -800 -890 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -800 -860 0 0 0.4 0.4 {}
C {ipin.sym} -800 -220 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -180 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -800 -100 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 -60 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -800 -20 0 0 {name=p6 lab=rst}
C {ipin.sym} -800 20 0 0 {name=p7 lab=vbn}
C {ipin.sym} -800 60 0 0 {name=p8 lab=vbncas}
C {ipin.sym} -800 100 0 0 {name=p9 lab=vbp}
C {ipin.sym} -800 140 0 0 {name=p10 lab=vbpcas}
C {iopin.sym} -800 180 0 0 {name=p11 lab=vdda}
C {iopin.sym} -800 220 0 0 {name=p12 lab=vss}
N -500 -700 1700 -700 {lab=vdda}
N -500 200 1700 200 {lab=vss}
C {lab_pin.sym} -500 -700 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -500 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 1 {name=MD l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -420 0 0 {name=MCC l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -300 0 0 {name=MC l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -320 -630 -320 -700 {lab=}
N -320 -570 -320 -540 {lab=vcmtail}
N -320 -540 -320 -450 {lab=vcmtail}
N -320 -540 -280 -540 {lab=vcmtail}
N -280 -540 -280 -600 {lab=vcmtail}
N -320 -390 -320 -330 {lab=vcmc}
N -320 -270 -320 200 {lab=}
C {lab_pin.sym} -320 -600 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -360 -420 0 0 {name=l4 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} -320 -420 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 -300 0 0 {name=l6 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -320 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -540 0 0 {name=l8 sig_type=std_logic lab=vcmtail}
C {lab_pin.sym} -320 -330 0 0 {name=l9 sig_type=std_logic lab=vcmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MT2 l=0.5u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MT1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -630 20 -700 {lab=}
N 220 -630 220 -700 {lab=}
N -280 -600 -20 -600 {lab=vcmtail}
C {lab_pin.sym} 180 -600 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -600 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -600 0 1 {name=l12 sig_type=std_logic lab=vdda}
N 20 -570 20 -500 {lab=tail}
N 20 -500 120 -500 {lab=tail}
N 120 -500 220 -500 {lab=tail}
N 220 -500 480 -500 {lab=tail}
N 220 -570 220 -500 {lab=}
C {lab_pin.sym} 480 -500 0 1 {name=l13 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MP1 l=0.4u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MQ1 l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MK1 l=0.15u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=ML1 l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -430 120 -500 {lab=}
N 120 -370 120 -310 {lab=dp}
C {lab_pin.sym} 120 -370 0 0 {name=l14 sig_type=std_logic lab=dp}
N 120 -250 120 -190 {lab=xp}
N 120 -190 120 -130 {lab=xp}
N 120 -70 120 10 {lab=yp}
N 120 70 120 200 {lab=}
C {lab_pin.sym} 80 -400 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -400 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -280 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -280 0 1 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 80 -100 0 0 {name=l19 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 120 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 40 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 40 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -190 0 1 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 10 0 1 {name=l24 sig_type=std_logic lab=yp}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 1 {name=MP2 l=0.4u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 1 {name=MQ2 l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 1 {name=MK2 l=0.15u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 1 {name=ML2 l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -430 480 -500 {lab=}
N 480 -370 480 -310 {lab=dn}
C {lab_pin.sym} 480 -370 0 1 {name=l25 sig_type=std_logic lab=dn}
N 480 -250 480 -190 {lab=xn}
N 480 -190 480 -130 {lab=xn}
N 480 -70 480 10 {lab=yn}
N 480 70 480 200 {lab=}
C {lab_pin.sym} 520 -400 0 1 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 -400 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -280 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -280 0 0 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 -100 0 1 {name=l30 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 480 -100 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 40 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 40 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -190 0 0 {name=l34 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 10 0 0 {name=l35 sig_type=std_logic lab=yn}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -160 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -190 300 -190 {lab=xp}
N 300 -130 480 -130 {lab=xn}
C {lab_pin.sym} 260 -160 0 0 {name=l36 sig_type=std_logic lab=rst}
C {lab_pin.sym} 300 -160 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MOL1 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MOC1 l=0.4u w=25.69u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MO1 l=0.3u w=36u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -630 920 -700 {lab=}
N 920 70 920 200 {lab=}
N 920 -570 920 -340 {lab=outp}
N 920 -340 920 -250 {lab=outp}
N 920 -250 920 -180 {lab=outp}
N 920 -120 920 10 {lab=cp}
C {lab_pin.sym} 880 -600 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -600 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -150 0 0 {name=l40 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 920 -150 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 40 0 0 {name=l42 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 40 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 10 0 1 {name=l44 sig_type=std_logic lab=cp}
C {sg13g2_pr/rppd.sym} 750 -500 0 0 {name=RZ1 w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 750 -400 0 0 {name=CC1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -530 0 1 {name=l45 sig_type=std_logic lab=xp}
N 750 -470 750 -430 {lab=zp}
C {lab_pin.sym} 750 -430 0 1 {name=l46 sig_type=std_logic lab=zp}
N 750 -370 750 -340 {lab=outp}
N 750 -340 920 -340 {lab=outp}
N 920 -250 1100 -250 {lab=outp}
C {lab_pin.sym} 1100 -250 0 1 {name=l47 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 1 {name=MOL2 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 1 {name=MOC2 l=0.4u w=25.69u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 1 {name=MO2 l=0.3u w=36u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 -630 1280 -700 {lab=}
N 1280 70 1280 200 {lab=}
N 1280 -570 1280 -340 {lab=outn}
N 1280 -340 1280 -250 {lab=outn}
N 1280 -250 1280 -180 {lab=outn}
N 1280 -120 1280 10 {lab=cn}
C {lab_pin.sym} 1320 -600 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -600 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -150 0 1 {name=l50 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1280 -150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 40 0 1 {name=l52 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1280 40 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 10 0 0 {name=l54 sig_type=std_logic lab=cn}
C {sg13g2_pr/rppd.sym} 1450 -500 0 0 {name=RZ2 w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1450 -400 0 0 {name=CC2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -530 0 1 {name=l55 sig_type=std_logic lab=xn}
N 1450 -470 1450 -430 {lab=zn}
C {lab_pin.sym} 1450 -430 0 0 {name=l56 sig_type=std_logic lab=zn}
N 1450 -370 1450 -340 {lab=outn}
N 1450 -340 1280 -340 {lab=outn}
N 1280 -250 1460 -250 {lab=outn}
C {lab_pin.sym} 1460 -250 0 1 {name=l57 sig_type=std_logic lab=outn}
T {cm mirror diode: short L, fast pole} -260 -660 0 0 0.2 0.2 {}
T {cm control: 2 vbn units, 13 uA at tt at cmfb = vbref1} -560 -250 0 0 0.2 0.2 {}
T {cascode so MC copies the loads} -560 -370 0 0 0.2 0.2 {}
T {cm tail: 3x the diode, 38 uA at tt} -60 -680 0 0 0.2 0.2 {}
T {fixed tail: 4 vbp units, 40 uA} 240 -660 0 0 0.2 0.2 {}
T {pair: 10 um2 for offset, 40 uA each at tt: the loads stand on 0.12 V under MK and carry less (DR-21)} 140 -440 0 0 0.2 0.2 {}
T {pair cascode, gate at vss: keeps stage-1 swings off the inputs} 140 -330 0 0 0.2 0.2 {}
T {load cascode: L 0.15 um (was 0.5) for its higher threshold, so it stays saturated under the low xp of ff 1.14 V 85 C; 10 um keeps the pair current (DR-21)} 140 -60 0 0 0.2 0.2 {}
T {load: 5 vbn units, long L for low gm} 140 110 0 0 0.2 0.2 {}
T {short xp to xn while sampling: 1 kohm at the boosted gate} 160 -80 0 0 0.2 0.2 {}
T {second stage: 160 uA, short L for a high Rz pole; 36 um (was 30) for gm at the lower current and a lower knee (DR-21)} 940 110 0 0 0.2 0.2 {}
T {output cascode: 7 fingers at L 0.4 um (was 6 at 0.5) for a lower knee, so it stays saturated at the low output of the peak residue (DR-21)} 940 -100 0 0 0.2 0.2 {}
T {output load: 16 vbp units (was 22), 160 uA for 235 V/us: less current, more ro at its 0.3 V knee at the high output (DR-21)} 940 -660 0 0 0.2 0.2 {}
T {nulling 3.8 kohm: zero near the output pole} 560 -560 0 0 0.2 0.2 {}
T {Miller 183 fF: 63 deg at ff hot} 560 -300 0 0 0.2 0.2 {}
T {vbpcas is not used inside the cell} -800 300 0 0 0.2 0.2 {}
