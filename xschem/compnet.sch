v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
compnet.sch  Comparator sampling and threshold network
--------------------------------------------------------} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -140 0 0 {name=p3 lab=latp}
C {opin.sym} -300 -110 0 0 {name=p4 lab=latn}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=gp}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=gn}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=pse}
C {ipin.sym} -300 10 0 0 {name=p8 lab=ph}
C {ipin.sym} -300 40 0 0 {name=p9 lab=u1p}
C {ipin.sym} -300 70 0 0 {name=p10 lab=d1p}
C {ipin.sym} -300 100 0 0 {name=p11 lab=u1n}
C {ipin.sym} -300 130 0 0 {name=p12 lab=d1n}
C {ipin.sym} -300 160 0 0 {name=p13 lab=u2p}
C {ipin.sym} -300 190 0 0 {name=p14 lab=d2p}
C {ipin.sym} -300 220 0 0 {name=p15 lab=u2n}
C {ipin.sym} -300 250 0 0 {name=p16 lab=d2n}
C {iopin.sym} -300 280 0 0 {name=p17 lab=vrefp}
C {iopin.sym} -300 310 0 0 {name=p18 lab=vrefn}
C {iopin.sym} -300 340 0 0 {name=p19 lab=vcmx}
C {iopin.sym} -300 370 0 0 {name=p20 lab=vdda}
C {iopin.sym} -300 400 0 0 {name=p21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l_M1_d sig_type=std_logic lab=platep}
C {lab_pin.sym} -20 -160 0 0 {name=l_M1_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -130 0 1 {name=l_M1_s sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -160 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
T {input switch: 2 um per 100 fF} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -190 0 1 {name=l_M2_d sig_type=std_logic lab=platen}
C {lab_pin.sym} 400 -160 0 0 {name=l_M2_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 440 -130 0 1 {name=l_M2_s sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 -160 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -190 0 1 {name=l_M3_d sig_type=std_logic lab=platep}
C {lab_pin.sym} 820 -160 0 0 {name=l_M3_g sig_type=std_logic lab=ph}
C {lab_pin.sym} 860 -130 0 1 {name=l_M3_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 860 -160 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
T {hold switch: settled 0.3 ns after ph} 930 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -160 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -190 0 1 {name=l_M4_d sig_type=std_logic lab=platen}
C {lab_pin.sym} 1240 -160 0 0 {name=l_M4_g sig_type=std_logic lab=ph}
C {lab_pin.sym} 1280 -130 0 1 {name=l_M4_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1280 -160 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l_M5_d sig_type=std_logic lab=latp}
C {lab_pin.sym} -20 40 0 0 {name=l_M5_g sig_type=std_logic lab=pse}
C {lab_pin.sym} 20 70 0 1 {name=l_M5_s sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 20 40 0 1 {name=l_M5_b sig_type=std_logic lab=vss}
T {bottom plate: 1 um per 100 fF} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l_M6_d sig_type=std_logic lab=latn}
C {lab_pin.sym} 400 40 0 0 {name=l_M6_g sig_type=std_logic lab=pse}
C {lab_pin.sym} 440 70 0 1 {name=l_M6_s sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 440 40 0 1 {name=l_M6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 40 0 0 {name=C1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 840 10 0 1 {name=l_C1_p sig_type=std_logic lab=latp}
C {lab_pin.sym} 840 70 0 1 {name=l_C1_m sig_type=std_logic lab=platep}
T {Ca: 25 fF} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 40 0 0 {name=C2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 10 0 1 {name=l_C2_p sig_type=std_logic lab=latn}
C {lab_pin.sym} 1260 70 0 1 {name=l_C2_m sig_type=std_logic lab=platen}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C3 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 1 {name=l_C3_p sig_type=std_logic lab=latp}
C {lab_pin.sym} 0 270 0 1 {name=l_C3_m sig_type=std_logic lab=flip1p}
T {Cb: Ca/8, perimeter included} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 240 0 0 {name=C4 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l_C4_p sig_type=std_logic lab=latp}
C {lab_pin.sym} 420 270 0 1 {name=l_C4_m sig_type=std_logic lab=flip2p}
C {sg13g2_pr/cap_cmim.sym} 840 240 0 0 {name=C5 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
C {lab_pin.sym} 840 210 0 1 {name=l_C5_p sig_type=std_logic lab=latn}
C {lab_pin.sym} 840 270 0 1 {name=l_C5_m sig_type=std_logic lab=flip1n}
C {sg13g2_pr/cap_cmim.sym} 1260 240 0 0 {name=C6 model=cap_cmim w=1.39u l=1.39u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l_C6_p sig_type=std_logic lab=latn}
C {lab_pin.sym} 1260 270 0 1 {name=l_C6_m sig_type=std_logic lab=flip2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_M7_d sig_type=std_logic lab=flip1p}
C {lab_pin.sym} -20 440 0 0 {name=l_M7_g sig_type=std_logic lab=u1p}
C {lab_pin.sym} 20 410 0 1 {name=l_M7_s sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 440 0 1 {name=l_M7_b sig_type=std_logic lab=vdda}
T {Cb to vrefp: settled at ss, cold} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l_M8_d sig_type=std_logic lab=flip1p}
C {lab_pin.sym} 400 440 0 0 {name=l_M8_g sig_type=std_logic lab=d1p}
C {lab_pin.sym} 440 470 0 1 {name=l_M8_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 440 440 0 1 {name=l_M8_b sig_type=std_logic lab=vss}
T {Cb to vrefn: NMOS at half the PMOS width} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l_M9_d sig_type=std_logic lab=flip2p}
C {lab_pin.sym} 820 440 0 0 {name=l_M9_g sig_type=std_logic lab=u2p}
C {lab_pin.sym} 860 410 0 1 {name=l_M9_s sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 860 440 0 1 {name=l_M9_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l_M10_d sig_type=std_logic lab=flip2p}
C {lab_pin.sym} 1240 440 0 0 {name=l_M10_g sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1280 470 0 1 {name=l_M10_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1280 440 0 1 {name=l_M10_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l_M11_d sig_type=std_logic lab=flip1n}
C {lab_pin.sym} -20 640 0 0 {name=l_M11_g sig_type=std_logic lab=u1n}
C {lab_pin.sym} 20 610 0 1 {name=l_M11_s sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 640 0 1 {name=l_M11_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l_M12_d sig_type=std_logic lab=flip1n}
C {lab_pin.sym} 400 640 0 0 {name=l_M12_g sig_type=std_logic lab=d1n}
C {lab_pin.sym} 440 670 0 1 {name=l_M12_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 440 640 0 1 {name=l_M12_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l_M13_d sig_type=std_logic lab=flip2n}
C {lab_pin.sym} 820 640 0 0 {name=l_M13_g sig_type=std_logic lab=u2n}
C {lab_pin.sym} 860 610 0 1 {name=l_M13_s sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 860 640 0 1 {name=l_M13_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l_M14_d sig_type=std_logic lab=flip2n}
C {lab_pin.sym} 1240 640 0 0 {name=l_M14_g sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1280 670 0 1 {name=l_M14_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1280 640 0 1 {name=l_M14_b sig_type=std_logic lab=vss}
T {The sample ends when pse falls. In hold both input plates go to vrefn,
so the latch inputs settle near 0.1 V. A Cb unit whose two plates flip by 0.5 V
in opposite directions moves the threshold by Vref/4 (125 mV differential).} -400 880 0 0 0.25 0.25 {}
T {Gate wiring per threshold, with ps and ph the own sample and hold phases.
decp is high when the sampled inp - inn lies above the threshold.
    threshold        u1p    d1p    u1n    d1n    u2p    d2p    u2n    d2n
    +Vref/4 (hi)     ph_b   ps     ps_b   ph     vddd   vddd   vddd   vddd
    -Vref/4 (lo)     ps_b   ph     ph_b   ps     vddd   vddd   vddd   vddd
    +Vref/2          ph_b   ps     ps_b   ph     ph_b   ps     ps_b   ph
    0                vddd   vddd   vddd   vddd   vddd   vddd   vddd   vddd
    -Vref/2          ps_b   ph     ph_b   ps     ps_b   ph     ph_b   ps} -400 1000 0 0 0.25 0.25 {}
