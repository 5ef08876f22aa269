v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
compnet.sch  Comparator sampling and threshold network
--------------------------------------------------------} -1000 -760 0 0 0.3 0.3 {}
C {ipin.sym} -940 -640 0 0 {name=p1 lab=inp}
C {ipin.sym} -940 -610 0 0 {name=p2 lab=inn}
C {opin.sym} -940 -580 0 0 {name=p3 lab=latp}
C {opin.sym} -940 -550 0 0 {name=p4 lab=latn}
C {ipin.sym} -940 -520 0 0 {name=p5 lab=gp}
C {ipin.sym} -940 -490 0 0 {name=p6 lab=gn}
C {ipin.sym} -940 -460 0 0 {name=p7 lab=pse}
C {ipin.sym} -940 -430 0 0 {name=p8 lab=ph}
C {ipin.sym} -940 -400 0 0 {name=p9 lab=u1p}
C {ipin.sym} -940 -370 0 0 {name=p10 lab=d1p}
C {ipin.sym} -940 -340 0 0 {name=p11 lab=u1n}
C {ipin.sym} -940 -310 0 0 {name=p12 lab=d1n}
C {ipin.sym} -940 -280 0 0 {name=p13 lab=u2p}
C {ipin.sym} -940 -250 0 0 {name=p14 lab=d2p}
C {ipin.sym} -940 -220 0 0 {name=p15 lab=u2n}
C {ipin.sym} -940 -190 0 0 {name=p16 lab=d2n}
C {iopin.sym} -940 -160 0 0 {name=p17 lab=vrefp}
C {iopin.sym} -940 -130 0 0 {name=p18 lab=vrefn}
C {iopin.sym} -940 -100 0 0 {name=p19 lab=vcmx}
C {iopin.sym} -940 -70 0 0 {name=p20 lab=vdda}
C {iopin.sym} -940 -40 0 0 {name=p21 lab=vss}
N -640 -300 -550 -300 {lab=inp}
C {lab_pin.sym} -640 -300 0 0 {name=l1 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -320 1 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 -340 -520 -360 {lab=gp}
C {lab_pin.sym} -520 -360 1 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} -520 -300 1 1 {name=l3 sig_type=std_logic lab=vss}
N -490 -300 -330 -300 {lab=platep}
N -400 -300 -400 -250 {lab=platep}
C {lab_wire.sym} -440 -300 0 0 {name=l4 sig_type=std_logic lab=platep}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -220 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 -220 -460 -220 {lab=ph}
C {lab_pin.sym} -460 -220 0 0 {name=l5 sig_type=std_logic lab=ph}
N -400 -190 -400 -160 {lab=vrefn}
C {lab_pin.sym} -400 -160 1 1 {name=l6 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -400 -220 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -300 1 0 {name=C1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
N -270 -300 400 -300 {lab=latp}
N -180 -300 -180 -250 {lab=latp}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -220 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 -220 -240 -220 {lab=pse}
C {lab_pin.sym} -240 -220 0 0 {name=l8 sig_type=std_logic lab=pse}
N -180 -190 -180 -160 {lab=vcmx}
C {lab_pin.sym} -180 -160 1 1 {name=l9 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} -180 -220 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -300 0 1 {name=l11 sig_type=std_logic lab=latp}
C {sg13g2_pr/cap_cmim.sym} 0 -330 2 0 {name=C3 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
N 0 -360 0 -500 {lab=flip1p}
N -80 -500 0 -500 {lab=flip1p}
C {lab_wire.sym} -30 -500 0 0 {name=l12 sig_type=std_logic lab=flip1p}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -530 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -470 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -560 -80 -590 {lab=vrefp}
C {lab_pin.sym} -80 -590 3 1 {name=l13 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -80 -530 0 1 {name=l14 sig_type=std_logic lab=vdda}
N -80 -440 -80 -410 {lab=vrefn}
C {lab_pin.sym} -80 -410 1 1 {name=l15 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -80 -470 0 1 {name=l16 sig_type=std_logic lab=vss}
N -120 -530 -140 -530 {lab=u1p}
C {lab_pin.sym} -140 -530 0 0 {name=l17 sig_type=std_logic lab=u1p}
N -120 -470 -140 -470 {lab=d1p}
C {lab_pin.sym} -140 -470 0 0 {name=l18 sig_type=std_logic lab=d1p}
C {sg13g2_pr/cap_cmim.sym} 220 -330 2 0 {name=C4 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
N 220 -360 220 -500 {lab=flip2p}
N 140 -500 220 -500 {lab=flip2p}
C {lab_wire.sym} 190 -500 0 0 {name=l19 sig_type=std_logic lab=flip2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -530 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -470 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -560 140 -590 {lab=vrefp}
C {lab_pin.sym} 140 -590 3 1 {name=l20 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 140 -530 0 1 {name=l21 sig_type=std_logic lab=vdda}
N 140 -440 140 -410 {lab=vrefn}
C {lab_pin.sym} 140 -410 1 1 {name=l22 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 140 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
N 100 -530 80 -530 {lab=u2p}
C {lab_pin.sym} 80 -530 0 0 {name=l24 sig_type=std_logic lab=u2p}
N 100 -470 80 -470 {lab=d2p}
C {lab_pin.sym} 80 -470 0 0 {name=l25 sig_type=std_logic lab=d2p}
T {input switch: 2 um per 100 fF} -580 -410 0 0 0.2 0.2 {}
T {hold switch: settled 0.3 ns after ph} -560 -130 0 0 0.2 0.2 {}
T {bottom plate: 1 um per 100 fF} -260 -130 0 0 0.2 0.2 {}
T {Ca: 25 fF} -330 -350 0 0 0.2 0.2 {}
T {Cb: Ca/8, perimeter included} 30 -350 0 0 0.2 0.2 {}
T {Cb to vrefp: settled at ss, cold} -60 -650 0 0 0.2 0.2 {}
T {Cb to vrefn: NMOS at half the PMOS width} 130 -440 0 0 0.2 0.2 {}
N -640 400 -550 400 {lab=inn}
C {lab_pin.sym} -640 400 0 0 {name=l26 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 380 1 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 360 -520 340 {lab=gn}
C {lab_pin.sym} -520 340 1 0 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} -520 400 1 1 {name=l28 sig_type=std_logic lab=vss}
N -490 400 -330 400 {lab=platen}
N -400 400 -400 450 {lab=platen}
C {lab_wire.sym} -440 400 0 0 {name=l29 sig_type=std_logic lab=platen}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 480 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 480 -460 480 {lab=ph}
C {lab_pin.sym} -460 480 0 0 {name=l30 sig_type=std_logic lab=ph}
N -400 510 -400 540 {lab=vrefn}
C {lab_pin.sym} -400 540 1 1 {name=l31 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -400 480 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 400 1 0 {name=C2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
N -270 400 400 400 {lab=latn}
N -180 400 -180 450 {lab=latn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 480 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 480 -240 480 {lab=pse}
C {lab_pin.sym} -240 480 0 0 {name=l33 sig_type=std_logic lab=pse}
N -180 510 -180 540 {lab=vcmx}
C {lab_pin.sym} -180 540 1 1 {name=l34 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} -180 480 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l36 sig_type=std_logic lab=latn}
C {sg13g2_pr/cap_cmim.sym} 0 370 2 0 {name=C5 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
N 0 340 0 200 {lab=flip1n}
N -80 200 0 200 {lab=flip1n}
C {lab_wire.sym} -30 200 0 0 {name=l37 sig_type=std_logic lab=flip1n}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 170 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 230 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 140 -80 110 {lab=vrefp}
C {lab_pin.sym} -80 110 3 1 {name=l38 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -80 170 0 1 {name=l39 sig_type=std_logic lab=vdda}
N -80 260 -80 290 {lab=vrefn}
C {lab_pin.sym} -80 290 1 1 {name=l40 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -80 230 0 1 {name=l41 sig_type=std_logic lab=vss}
N -120 170 -140 170 {lab=u1n}
C {lab_pin.sym} -140 170 0 0 {name=l42 sig_type=std_logic lab=u1n}
N -120 230 -140 230 {lab=d1n}
C {lab_pin.sym} -140 230 0 0 {name=l43 sig_type=std_logic lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 220 370 2 0 {name=C6 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
N 220 340 220 200 {lab=flip2n}
N 140 200 220 200 {lab=flip2n}
C {lab_wire.sym} 190 200 0 0 {name=l44 sig_type=std_logic lab=flip2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 170 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 230 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 140 140 110 {lab=vrefp}
C {lab_pin.sym} 140 110 3 1 {name=l45 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 140 170 0 1 {name=l46 sig_type=std_logic lab=vdda}
N 140 260 140 290 {lab=vrefn}
C {lab_pin.sym} 140 290 1 1 {name=l47 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 140 230 0 1 {name=l48 sig_type=std_logic lab=vss}
N 100 170 80 170 {lab=u2n}
C {lab_pin.sym} 80 170 0 0 {name=l49 sig_type=std_logic lab=u2n}
N 100 230 80 230 {lab=d2n}
C {lab_pin.sym} 80 230 0 0 {name=l50 sig_type=std_logic lab=d2n}
T {The sample ends when pse falls. In hold both input plates go to vrefn,
so the latch inputs settle near 0.1 V. A Cb unit whose two plates flip by 0.5 V
in opposite directions moves the threshold by Vref/4 (125 mV differential).} -1000 620 0 0 0.25 0.25 {}
T {Gate wiring per threshold, with ps and ph the own sample and hold phases.
decp is high when the sampled inp - inn lies above the threshold.
    threshold        u1p    d1p    u1n    d1n    u2p    d2p    u2n    d2n
    +Vref/4 (hi)     ph_b   ps     ps_b   ph     vddd   vddd   vddd   vddd
    -Vref/4 (lo)     ps_b   ph     ph_b   ps     vddd   vddd   vddd   vddd
    +Vref/2          ph_b   ps     ps_b   ph     ph_b   ps     ps_b   ph
    0                vddd   vddd   vddd   vddd   vddd   vddd   vddd   vddd
    -Vref/2          ps_b   ph     ph_b   ps     ps_b   ph     ph_b   ps} -1000 740 0 0 0.25 0.25 {}
