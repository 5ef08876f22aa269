v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
strongarm.sch  PMOS-input StrongARM latch with NOR hold latch
--------------------------------------------------------} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -110 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -80 0 0 {name=p5 lab=outn}
C {opin.sym} -300 -50 0 0 {name=p6 lab=decp}
C {opin.sym} -300 -20 0 0 {name=p7 lab=decn}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vddd}
C {iopin.sym} -300 40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_M1_d sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -160 0 0 {name=l_M1_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -190 0 1 {name=l_M1_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -160 0 1 {name=l_M1_b sig_type=std_logic lab=vddd}
T {tail: evaluates while clk low} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 1 {name=l_M2_d sig_type=std_logic lab=sidep}
C {lab_pin.sym} 400 -160 0 0 {name=l_M2_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 -190 0 1 {name=l_M2_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -160 0 1 {name=l_M2_b sig_type=std_logic lab=vddd}
T {input pair: speed against gate load on Ca} 510 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -160 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l_M3_d sig_type=std_logic lab=siden}
C {lab_pin.sym} 820 -160 0 0 {name=l_M3_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 -190 0 1 {name=l_M3_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 -160 0 1 {name=l_M3_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -160 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -190 0 1 {name=l_M4_d sig_type=std_logic lab=sidep}
C {lab_pin.sym} 1240 -160 0 0 {name=l_M4_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 -130 0 1 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -160 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
T {reset to vss} 1350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l_M5_d sig_type=std_logic lab=siden}
C {lab_pin.sym} -20 40 0 0 {name=l_M5_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 70 0 1 {name=l_M5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l_M5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l_M6_d sig_type=std_logic lab=regp}
C {lab_pin.sym} 400 40 0 0 {name=l_M6_g sig_type=std_logic lab=regn}
C {lab_pin.sym} 440 10 0 1 {name=l_M6_s sig_type=std_logic lab=sidep}
C {lab_pin.sym} 440 40 0 1 {name=l_M6_b sig_type=std_logic lab=vddd}
T {cross-coupled pmos} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 40 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l_M7_d sig_type=std_logic lab=regn}
C {lab_pin.sym} 820 40 0 0 {name=l_M7_g sig_type=std_logic lab=regp}
C {lab_pin.sym} 860 10 0 1 {name=l_M7_s sig_type=std_logic lab=siden}
C {lab_pin.sym} 860 40 0 1 {name=l_M7_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 40 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 10 0 1 {name=l_M8_d sig_type=std_logic lab=regp}
C {lab_pin.sym} 1240 40 0 0 {name=l_M8_g sig_type=std_logic lab=regn}
C {lab_pin.sym} 1280 70 0 1 {name=l_M8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 40 0 1 {name=l_M8_b sig_type=std_logic lab=vss}
T {cross-coupled nmos} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l_M9_d sig_type=std_logic lab=regn}
C {lab_pin.sym} -20 240 0 0 {name=l_M9_g sig_type=std_logic lab=regp}
C {lab_pin.sym} 20 270 0 1 {name=l_M9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l_M9_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l_M10_d sig_type=std_logic lab=regp}
C {lab_pin.sym} 400 240 0 0 {name=l_M10_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 270 0 1 {name=l_M10_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 240 0 1 {name=l_M10_b sig_type=std_logic lab=vss}
T {reset to vss} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l_M11_d sig_type=std_logic lab=regn}
C {lab_pin.sym} 820 240 0 0 {name=l_M11_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 270 0 1 {name=l_M11_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 240 0 1 {name=l_M11_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 240 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l_M12_d sig_type=std_logic lab=decp_b}
C {lab_pin.sym} 1240 240 0 0 {name=l_M12_g sig_type=std_logic lab=regp}
C {lab_pin.sym} 1280 210 0 1 {name=l_M12_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 240 0 1 {name=l_M12_b sig_type=std_logic lab=vddd}
T {first inverter: light load on regp} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l_M13_d sig_type=std_logic lab=decp_b}
C {lab_pin.sym} -20 440 0 0 {name=l_M13_g sig_type=std_logic lab=regp}
C {lab_pin.sym} 20 470 0 1 {name=l_M13_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l_M13_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=l_M14_d sig_type=std_logic lab=decn_b}
C {lab_pin.sym} 400 440 0 0 {name=l_M14_g sig_type=std_logic lab=regn}
C {lab_pin.sym} 440 410 0 1 {name=l_M14_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 440 0 1 {name=l_M14_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l_M15_d sig_type=std_logic lab=decn_b}
C {lab_pin.sym} 820 440 0 0 {name=l_M15_g sig_type=std_logic lab=regn}
C {lab_pin.sym} 860 470 0 1 {name=l_M15_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l_M15_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l_M16_d sig_type=std_logic lab=decp}
C {lab_pin.sym} 1240 440 0 0 {name=l_M16_g sig_type=std_logic lab=decp_b}
C {lab_pin.sym} 1280 410 0 1 {name=l_M16_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 440 0 1 {name=l_M16_b sig_type=std_logic lab=vddd}
T {decision driver: decode and latch} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l_M17_d sig_type=std_logic lab=decp}
C {lab_pin.sym} -20 640 0 0 {name=l_M17_g sig_type=std_logic lab=decp_b}
C {lab_pin.sym} 20 670 0 1 {name=l_M17_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l_M17_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l_M18_d sig_type=std_logic lab=decn}
C {lab_pin.sym} 400 640 0 0 {name=l_M18_g sig_type=std_logic lab=decn_b}
C {lab_pin.sym} 440 610 0 1 {name=l_M18_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 640 0 1 {name=l_M18_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l_M19_d sig_type=std_logic lab=decn}
C {lab_pin.sym} 820 640 0 0 {name=l_M19_g sig_type=std_logic lab=decn_b}
C {lab_pin.sym} 860 670 0 1 {name=l_M19_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l_M19_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l_M20_d sig_type=std_logic lab=norp}
C {lab_pin.sym} 1240 640 0 0 {name=l_M20_g sig_type=std_logic lab=decn}
C {lab_pin.sym} 1280 610 0 1 {name=l_M20_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 640 0 1 {name=l_M20_b sig_type=std_logic lab=vddd}
T {NOR latch: holds through reset} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_M21_d sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 840 0 0 {name=l_M21_g sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 810 0 1 {name=l_M21_s sig_type=std_logic lab=norp}
C {lab_pin.sym} 20 840 0 1 {name=l_M21_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l_M22_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 840 0 0 {name=l_M22_g sig_type=std_logic lab=decn}
C {lab_pin.sym} 440 870 0 1 {name=l_M22_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 840 0 1 {name=l_M22_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l_M23_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 840 0 0 {name=l_M23_g sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 870 0 1 {name=l_M23_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 840 0 1 {name=l_M23_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l_M24_d sig_type=std_logic lab=norn}
C {lab_pin.sym} 1240 840 0 0 {name=l_M24_g sig_type=std_logic lab=decp}
C {lab_pin.sym} 1280 810 0 1 {name=l_M24_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 840 0 1 {name=l_M24_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l_M25_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1040 0 0 {name=l_M25_g sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1010 0 1 {name=l_M25_s sig_type=std_logic lab=norn}
C {lab_pin.sym} 20 1040 0 1 {name=l_M25_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l_M26_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 1040 0 0 {name=l_M26_g sig_type=std_logic lab=decp}
C {lab_pin.sym} 440 1070 0 1 {name=l_M26_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l_M26_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l_M27_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 1040 0 0 {name=l_M27_g sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 1070 0 1 {name=l_M27_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l_M27_b sig_type=std_logic lab=vss}
T {decp goes high when inp is below inn (the lower gate wins).
Both decisions and every internal node are low while clk is high.} -400 1280 0 0 0.25 0.25 {}
T {The NOR latch keeps the last decision through the reset,
because the regenerating nodes both return to vss.} -400 1370 0 0 0.25 0.25 {}
