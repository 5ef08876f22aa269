v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -800 -1020 0 0 0.4 0.4 {}
T {bias  Cascoded bias mirrors, vcmx divider and replicas} -800 -990 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -800 -960 0 0 0.4 0.4 {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=ibias}
C {opin.sym} -800 -560 0 0 {name=p2 lab=vbn}
C {opin.sym} -800 -520 0 0 {name=p3 lab=vbncas}
C {opin.sym} -800 -480 0 0 {name=p4 lab=vbp}
C {opin.sym} -800 -440 0 0 {name=p5 lab=vbpcas}
C {opin.sym} -800 -400 0 0 {name=p6 lab=vcmx}
C {opin.sym} -800 -360 0 0 {name=p7 lab=vbref1}
C {opin.sym} -800 -320 0 0 {name=p8 lab=vbref2}
C {iopin.sym} -800 -280 0 0 {name=p9 lab=vdda}
C {iopin.sym} -800 -240 0 0 {name=p10 lab=vss}
N -500 -800 4300 -800 {lab=}
C {lab_pin.sym} -500 -800 0 1 {name=l1 sig_type=std_logic lab=vdda}
N -500 200 4300 200 {lab=}
C {lab_pin.sym} -500 200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -50 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -50 0 0 {name=l3 sig_type=std_logic lab=vss}
N -320 -50 -320 -100 {lab=}
N -320 -100 -280 -100 {lab=}
N -280 -300 -280 -100 {lab=}
N -280 -100 -280 -80 {lab=}
N -280 -20 -280 200 {lab=}
C {lab_pin.sym} -280 -300 0 0 {name=l4 sig_type=std_logic lab=ibias}
T {input diode 2u/1u at 10 uA: short L keeps the ibias node fast} -260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -470 0 0 {name=MP1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=MN1 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -140 0 0 {name=l7 sig_type=std_logic lab=vss}
N 80 -470 80 -420 {lab=}
N 80 -420 120 -420 {lab=}
N 120 -800 120 -500 {lab=}
C {lab_pin.sym} 120 -305 0 0 {name=l8 sig_type=std_logic lab=vbp}
N 120 -440 120 -420 {lab=}
N 120 -420 120 -305 {lab=}
N 120 -305 120 -170 {lab=}
N 120 -110 120 200 {lab=}
T {vbp diode: 8 units, 80 uA, so the vbp line settles in tens of ns} 140 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -600 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -600 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MPC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 1 {name=l11 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 720 -400 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MN2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R5 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 -200 680 -250 {lab=}
N 680 -250 720 -250 {lab=}
N 720 -800 720 -630 {lab=}
C {lab_pin.sym} 720 -500 0 0 {name=l14 sig_type=std_logic lab=p2}
N 720 -570 720 -500 {lab=}
N 720 -500 720 -430 {lab=}
C {lab_pin.sym} 720 -300 0 0 {name=l15 sig_type=std_logic lab=vbncas}
N 720 -370 720 -300 {lab=}
N 720 -300 720 -250 {lab=}
N 720 -250 720 -230 {lab=}
C {lab_pin.sym} 720 -100 0 0 {name=l16 sig_type=std_logic lab=n2}
N 720 -170 720 -100 {lab=}
N 720 -100 720 -30 {lab=}
N 720 30 720 200 {lab=}
T {vbncas branch: 4 units, 40 uA} 740 -560 0 0 0.2 0.2 {}
T {cascode replica diode, 4 units} 740 -160 0 0 0.2 0.2 {}
T {5 kohm (was 6): 0.2 V under every cascode at 40 uA, so ota1's MK and MOC keep more Vds at ff 1.14 V 85 C; 3.9 kohm gave 1 dB more but a stage-1 common mode still settling after 12 periods at 85 C (DR-21)} 740 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -470 0 0 {name=MP3 l=2u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=MN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -140 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 -140 0 0 {name=l19 sig_type=std_logic lab=vss}
N 1280 -470 1280 -420 {lab=}
N 1280 -420 1320 -420 {lab=}
N 1320 -800 1320 -500 {lab=}
C {lab_pin.sym} 1320 -305 0 0 {name=l20 sig_type=std_logic lab=vbpcas}
N 1320 -440 1320 -420 {lab=}
N 1320 -420 1320 -305 {lab=}
N 1320 -305 1320 -170 {lab=}
N 1320 -110 1320 200 {lab=}
T {vbpcas diode, 2 units at 20 uA: 0.35 V across the top units} 1340 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=MP4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -600 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 -600 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=MPC4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 1 {name=l23 sig_type=std_logic lab=vbpcas}
C {lab_pin.sym} 1920 -400 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=MNC4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -200 0 1 {name=l25 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1920 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MN4 l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 0 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 0 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1920 -800 1920 -630 {lab=}
C {lab_pin.sym} 1920 -500 0 0 {name=l29 sig_type=std_logic lab=p4}
N 1920 -570 1920 -500 {lab=}
N 1920 -500 1920 -430 {lab=}
C {lab_pin.sym} 1920 -300 0 0 {name=l30 sig_type=std_logic lab=vbn}
N 1920 -370 1920 -300 {lab=}
N 1920 -300 1920 -230 {lab=}
C {lab_pin.sym} 1920 -100 0 0 {name=l31 sig_type=std_logic lab=n4}
N 1920 -170 1920 -100 {lab=}
N 1920 -100 1920 -30 {lab=}
N 1920 30 1920 200 {lab=}
T {vbn output: 8 units cascoded like the loads, 80 uA} 1940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 -600 0 0 {name=R1 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2420 -400 0 0 {name=R2 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2420 -200 0 0 {name=R3 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2420 0 0 0 {name=R4 w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2420 -800 2420 -630 {lab=}
C {lab_pin.sym} 2420 -500 0 0 {name=l32 sig_type=std_logic lab=r1}
N 2420 -570 2420 -500 {lab=}
N 2420 -500 2420 -430 {lab=}
C {lab_pin.sym} 2420 -300 0 0 {name=l33 sig_type=std_logic lab=r2}
N 2420 -370 2420 -300 {lab=}
N 2420 -300 2420 -230 {lab=}
C {lab_pin.sym} 2420 -100 0 0 {name=l34 sig_type=std_logic lab=vcmx}
N 2420 -170 2420 -100 {lab=}
N 2420 -100 2420 -30 {lab=}
N 2420 30 2420 200 {lab=}
T {two 4.4 kohm units per step: 1.65 kohm source, 17 mV droop at 10 uA} 2440 -580 0 0 0.2 0.2 {}
T {second unit halves the vcmx time constant with CX} 2590 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2570 -600 0 0 {name=R1B w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2570 -630 0 0 {name=l202 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2570 -570 0 0 {name=l203 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 2570 -400 0 0 {name=R2B w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2570 -430 0 0 {name=l204 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2570 -370 0 0 {name=l205 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 2570 -200 0 0 {name=R3B w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2570 -230 0 0 {name=l206 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2570 -170 0 0 {name=l207 sig_type=std_logic lab=vcmx}
C {sg13g2_pr/rppd.sym} 2570 0 0 0 {name=R4B w=1u l=16.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2570 -30 0 0 {name=l208 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 2570 30 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2720 -50 0 0 {name=CX model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 2720 -300 2720 -80 {lab=}
N 2720 -20 2720 200 {lab=}
C {lab_pin.sym} 2720 -300 0 0 {name=l35 sig_type=std_logic lab=vcmx}
T {vcmx decoupling 2 pF} 2740 -30 0 0 0.2 0.2 {}
C {capa.sym} 3120 -50 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire estimate"}
N 3120 -300 3120 -80 {lab=}
N 3120 -20 3120 200 {lab=}
C {lab_pin.sym} 3120 -300 0 0 {name=l36 sig_type=std_logic lab=vcmx}
T {wire estimate, vcmx to six stages} 3140 10 0 0 0.2 0.2 {}
C {capa.sym} 3520 -50 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire estimate"}
N 3520 -300 3520 -80 {lab=}
N 3520 -20 3520 200 {lab=}
C {lab_pin.sym} 3520 -300 0 0 {name=l37 sig_type=std_logic lab=vbn}
T {wire estimate, vbn to six stages} 3540 40 0 0 0.2 0.2 {}
C {capa.sym} 3920 -50 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire estimate"}
N 3920 -300 3920 -80 {lab=}
N 3920 -20 3920 200 {lab=}
C {lab_pin.sym} 3920 -300 0 0 {name=l38 sig_type=std_logic lab=vbp}
T {wire estimate, vbp to six stages} 3940 70 0 0 0.2 0.2 {}
N -500 1000 2900 1000 {lab=}
C {lab_pin.sym} -500 1000 0 1 {name=l39 sig_type=std_logic lab=vdda}
N -500 2100 2900 2100 {lab=}
C {lab_pin.sym} -500 2100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica of one ota1 half: vbref1 is the cmfb level at which its tail and loads balance} -500 920 0 0 0.25 0.25 {}
T {half of each ota1 device: same densities and voltages} -500 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1280 0 0 {name=MAD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1280 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1560 0 0 {name=MACC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1560 0 1 {name=l42 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} -280 1560 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1840 0 0 {name=MAC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1840 0 1 {name=l44 sig_type=std_logic lab=vbref1}
C {lab_pin.sym} -280 1840 0 0 {name=l45 sig_type=std_logic lab=vss}
N -320 1280 -320 1330 {lab=}
N -320 1330 -280 1330 {lab=}
N -280 1000 -280 1250 {lab=}
C {lab_pin.sym} -280 1420 0 0 {name=l46 sig_type=std_logic lab=vcmt1}
N -280 1310 -280 1330 {lab=}
N -280 1330 -280 1420 {lab=}
N -280 1420 -280 1530 {lab=}
C {lab_pin.sym} -280 1700 0 0 {name=l47 sig_type=std_logic lab=vcmc1}
N -280 1590 -280 1700 {lab=}
N -280 1700 -280 1810 {lab=}
N -280 1870 -280 2100 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MAT1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1200 0 0 {name=l49 sig_type=std_logic lab=vdda}
N 220 1000 220 1170 {lab=}
N 220 1230 220 1400 {lab=}
C {lab_pin.sym} 220 1400 0 0 {name=l50 sig_type=std_logic lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1180 0 0 {name=MAT2 l=0.5u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1180 0 1 {name=l51 sig_type=std_logic lab=vcmt1}
C {lab_pin.sym} 720 1180 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1360 0 0 {name=MAP l=0.4u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1360 0 1 {name=l53 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 720 1360 0 0 {name=l54 sig_type=std_logic lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1540 0 0 {name=MAQ l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1540 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1540 0 0 {name=l56 sig_type=std_logic lab=dp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1720 0 0 {name=MAK l=0.15u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1720 0 1 {name=l57 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 720 1720 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=MAL l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1900 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 1900 0 0 {name=l60 sig_type=std_logic lab=vss}
N 720 1000 720 1150 {lab=}
C {lab_pin.sym} 720 1270 0 0 {name=l61 sig_type=std_logic lab=tail1}
N 720 1210 720 1270 {lab=}
N 720 1270 720 1330 {lab=}
C {lab_pin.sym} 720 1450 0 0 {name=l62 sig_type=std_logic lab=dp1}
N 720 1390 720 1450 {lab=}
N 720 1450 720 1510 {lab=}
C {lab_pin.sym} 720 1630 0 0 {name=l63 sig_type=std_logic lab=x1}
N 720 1570 720 1630 {lab=}
N 720 1630 720 1690 {lab=}
C {lab_pin.sym} 720 1810 0 0 {name=l64 sig_type=std_logic lab=y1}
N 720 1750 720 1810 {lab=}
N 720 1810 720 1870 {lab=}
N 720 1930 720 2100 {lab=}
C {sg13g2_pr/rppd.sym} 1220 1470 0 0 {name=RAZ w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1220 1640 0 0 {name=CAC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 1220 1300 1220 1440 {lab=}
C {lab_pin.sym} 1220 1555 0 0 {name=l65 sig_type=std_logic lab=z1}
N 1220 1500 1220 1555 {lab=}
N 1220 1555 1220 1610 {lab=}
N 1220 1670 1220 1800 {lab=}
C {lab_pin.sym} 1220 1300 0 0 {name=l66 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 1800 0 0 {name=l67 sig_type=std_logic lab=vbref1}
T {1.6 kohm, near 1/gm of MAO: a larger value leaves the loop gain flat near 0 dB up to 1 GHz} 1240 1460 0 0 0.2 0.2 {}
T {Miller 490 fF: 64 deg, 10 dB gain margin with or without the refresh load} 1240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1280 0 0 {name=MAOL l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1280 0 1 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 1280 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1560 0 0 {name=MAOC l=0.4u w=12.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1560 0 1 {name=l70 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1920 1560 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1840 0 0 {name=MAO l=0.3u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1840 0 1 {name=l72 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1920 1840 0 0 {name=l73 sig_type=std_logic lab=vss}
N 1920 1000 1920 1250 {lab=}
C {lab_pin.sym} 1920 1420 0 0 {name=l74 sig_type=std_logic lab=vbref1}
N 1920 1310 1920 1420 {lab=}
N 1920 1420 1920 1530 {lab=}
C {lab_pin.sym} 1920 1700 0 0 {name=l75 sig_type=std_logic lab=co1}
N 1920 1590 1920 1700 {lab=}
N 1920 1700 1920 1810 {lab=}
N 1920 1870 1920 2100 {lab=}
T {second stage at 80 uA, half the density-matched ota1 MO/MOC (18 and 12.85 um at 160 uA per 36 and 25.69 um): keeps x at the MO gate level} 1940 1880 0 0 0.2 0.2 {}
N -500 2500 2900 2500 {lab=}
C {lab_pin.sym} -500 2500 0 1 {name=l76 sig_type=std_logic lab=vdda}
N -500 3600 2900 3600 {lab=}
C {lab_pin.sym} -500 3600 0 1 {name=l77 sig_type=std_logic lab=vss}
T {replica of one ota2 half} -500 2420 0 0 0.25 0.25 {}
T {half of each ota2 device} -500 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2780 0 0 {name=MBD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2780 0 0 {name=l78 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3060 0 0 {name=MBCC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 3060 0 1 {name=l79 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} -280 3060 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3340 0 0 {name=MBC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 3340 0 1 {name=l81 sig_type=std_logic lab=vbref2}
C {lab_pin.sym} -280 3340 0 0 {name=l82 sig_type=std_logic lab=vss}
N -320 2780 -320 2830 {lab=}
N -320 2830 -280 2830 {lab=}
N -280 2500 -280 2750 {lab=}
C {lab_pin.sym} -280 2920 0 0 {name=l83 sig_type=std_logic lab=vcmt2}
N -280 2810 -280 2830 {lab=}
N -280 2830 -280 2920 {lab=}
N -280 2920 -280 3030 {lab=}
C {lab_pin.sym} -280 3200 0 0 {name=l84 sig_type=std_logic lab=vcmc2}
N -280 3090 -280 3200 {lab=}
N -280 3200 -280 3310 {lab=}
N -280 3370 -280 3600 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=MBT1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2700 0 1 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 2700 0 0 {name=l86 sig_type=std_logic lab=vdda}
N 220 2500 220 2670 {lab=}
N 220 2730 220 2900 {lab=}
C {lab_pin.sym} 220 2900 0 0 {name=l87 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2680 0 0 {name=MBT2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2680 0 1 {name=l88 sig_type=std_logic lab=vcmt2}
C {lab_pin.sym} 720 2680 0 0 {name=l89 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2860 0 0 {name=MBP l=0.4u w=11.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2860 0 1 {name=l90 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 720 2860 0 0 {name=l91 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3040 0 0 {name=MBQ l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3040 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3040 0 0 {name=l93 sig_type=std_logic lab=dp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3220 0 0 {name=MBK l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3220 0 1 {name=l94 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 720 3220 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3400 0 0 {name=MBL l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3400 0 1 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 3400 0 0 {name=l97 sig_type=std_logic lab=vss}
N 720 2500 720 2650 {lab=}
C {lab_pin.sym} 720 2770 0 0 {name=l98 sig_type=std_logic lab=tail2}
N 720 2710 720 2770 {lab=}
N 720 2770 720 2830 {lab=}
C {lab_pin.sym} 720 2950 0 0 {name=l99 sig_type=std_logic lab=dp2}
N 720 2890 720 2950 {lab=}
N 720 2950 720 3010 {lab=}
C {lab_pin.sym} 720 3130 0 0 {name=l100 sig_type=std_logic lab=x2}
N 720 3070 720 3130 {lab=}
N 720 3130 720 3190 {lab=}
C {lab_pin.sym} 720 3310 0 0 {name=l101 sig_type=std_logic lab=y2}
N 720 3250 720 3310 {lab=}
N 720 3310 720 3370 {lab=}
N 720 3430 720 3600 {lab=}
C {sg13g2_pr/rppd.sym} 1220 2970 0 0 {name=RBZ w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1220 3140 0 0 {name=CBC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1220 2800 1220 2940 {lab=}
C {lab_pin.sym} 1220 3055 0 0 {name=l102 sig_type=std_logic lab=z2}
N 1220 3000 1220 3055 {lab=}
N 1220 3055 1220 3110 {lab=}
N 1220 3170 1220 3300 {lab=}
C {lab_pin.sym} 1220 2800 0 0 {name=l103 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 3300 0 0 {name=l104 sig_type=std_logic lab=vbref2}
T {4.7 kohm (was 3.1): the zero moves in to hold the loaded margin at the smaller Miller capacitor} 1240 2960 0 0 0.2 0.2 {}
T {Miller 150 fF (was 250): crosses at 19 MHz at slow-hot instead of 11, so vbref2 settles before the stages use it; 55 deg, 10 dB at worst} 1240 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2780 0 0 {name=MBOL l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2780 0 1 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 2780 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3060 0 0 {name=MBOC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3060 0 1 {name=l107 sig_type=std_logic lab=vbncas}
C {lab_pin.sym} 1920 3060 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3340 0 0 {name=MBO l=0.3u w=5.46u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3340 0 1 {name=l109 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1920 3340 0 0 {name=l110 sig_type=std_logic lab=vss}
N 1920 2500 1920 2750 {lab=}
C {lab_pin.sym} 1920 2920 0 0 {name=l111 sig_type=std_logic lab=vbref2}
N 1920 2810 1920 2920 {lab=}
N 1920 2920 1920 3030 {lab=}
C {lab_pin.sym} 1920 3200 0 0 {name=l112 sig_type=std_logic lab=co2}
N 1920 3090 1920 3200 {lab=}
N 1920 3200 1920 3310 {lab=}
N 1920 3370 1920 3600 {lab=}
T {second stage at 40 uA} 1940 3380 0 0 0.2 0.2 {}
