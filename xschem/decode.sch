v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
decode.sch  Three-level DAC switch decoder
--------------------------------------------------------} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=hip}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=hin}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=lop}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=lon}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=hold}
C {opin.sym} -300 -50 0 0 {name=p6 lab=pa_u}
C {opin.sym} -300 -20 0 0 {name=p7 lab=pa_d}
C {opin.sym} -300 10 0 0 {name=p8 lab=pb_u}
C {opin.sym} -300 40 0 0 {name=p9 lab=pb_d}
C {opin.sym} -300 70 0 0 {name=p10 lab=na_u}
C {opin.sym} -300 100 0 0 {name=p11 lab=na_d}
C {opin.sym} -300 130 0 0 {name=p12 lab=nb_u}
C {opin.sym} -300 160 0 0 {name=p13 lab=nb_d}
C {iopin.sym} -300 190 0 0 {name=p14 lab=vddd}
C {iopin.sym} -300 220 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_M1_d sig_type=std_logic lab=pa_u}
C {lab_pin.sym} -20 -160 0 0 {name=l_M1_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 -190 0 1 {name=l_M1_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -160 0 1 {name=l_M1_b sig_type=std_logic lab=vddd}
T {NAND: PMOS switch gate, 5 fF in 150 ps} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 1 {name=l_M2_d sig_type=std_logic lab=pa_u}
C {lab_pin.sym} 400 -160 0 0 {name=l_M2_g sig_type=std_logic lab=lop}
C {lab_pin.sym} 440 -190 0 1 {name=l_M2_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 -160 0 1 {name=l_M2_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -190 0 1 {name=l_M3_d sig_type=std_logic lab=pa_u}
C {lab_pin.sym} 820 -160 0 0 {name=l_M3_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 -130 0 1 {name=l_M3_s sig_type=std_logic lab=pa_u_stack}
C {lab_pin.sym} 860 -160 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -160 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -190 0 1 {name=l_M4_d sig_type=std_logic lab=pa_u_stack}
C {lab_pin.sym} 1240 -160 0 0 {name=l_M4_g sig_type=std_logic lab=lop}
C {lab_pin.sym} 1280 -130 0 1 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -160 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -160 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l_M5_d sig_type=std_logic lab=pb_u}
C {lab_pin.sym} 1660 -160 0 0 {name=l_M5_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 -190 0 1 {name=l_M5_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1700 -160 0 1 {name=l_M5_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l_M6_d sig_type=std_logic lab=pb_u}
C {lab_pin.sym} 2080 -160 0 0 {name=l_M6_g sig_type=std_logic lab=hip}
C {lab_pin.sym} 2120 -190 0 1 {name=l_M6_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 -160 0 1 {name=l_M6_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l_M7_d sig_type=std_logic lab=pb_u}
C {lab_pin.sym} -20 40 0 0 {name=l_M7_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 70 0 1 {name=l_M7_s sig_type=std_logic lab=pb_u_stack}
C {lab_pin.sym} 20 40 0 1 {name=l_M7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l_M8_d sig_type=std_logic lab=pb_u_stack}
C {lab_pin.sym} 400 40 0 0 {name=l_M8_g sig_type=std_logic lab=hip}
C {lab_pin.sym} 440 70 0 1 {name=l_M8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 40 0 1 {name=l_M8_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 40 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l_M9_d sig_type=std_logic lab=na_u}
C {lab_pin.sym} 820 40 0 0 {name=l_M9_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 10 0 1 {name=l_M9_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 40 0 1 {name=l_M9_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 40 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l_M10_d sig_type=std_logic lab=na_u}
C {lab_pin.sym} 1240 40 0 0 {name=l_M10_g sig_type=std_logic lab=hin}
C {lab_pin.sym} 1280 10 0 1 {name=l_M10_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 40 0 1 {name=l_M10_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 40 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 10 0 1 {name=l_M11_d sig_type=std_logic lab=na_u}
C {lab_pin.sym} 1660 40 0 0 {name=l_M11_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 70 0 1 {name=l_M11_s sig_type=std_logic lab=na_u_stack}
C {lab_pin.sym} 1700 40 0 1 {name=l_M11_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 10 0 1 {name=l_M12_d sig_type=std_logic lab=na_u_stack}
C {lab_pin.sym} 2080 40 0 0 {name=l_M12_g sig_type=std_logic lab=hin}
C {lab_pin.sym} 2120 70 0 1 {name=l_M12_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 40 0 1 {name=l_M12_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M13_d sig_type=std_logic lab=nb_u}
C {lab_pin.sym} -20 240 0 0 {name=l_M13_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 210 0 1 {name=l_M13_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 240 0 1 {name=l_M13_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l_M14_d sig_type=std_logic lab=nb_u}
C {lab_pin.sym} 400 240 0 0 {name=l_M14_g sig_type=std_logic lab=lon}
C {lab_pin.sym} 440 210 0 1 {name=l_M14_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 240 0 1 {name=l_M14_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l_M15_d sig_type=std_logic lab=nb_u}
C {lab_pin.sym} 820 240 0 0 {name=l_M15_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 270 0 1 {name=l_M15_s sig_type=std_logic lab=nb_u_stack}
C {lab_pin.sym} 860 240 0 1 {name=l_M15_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l_M16_d sig_type=std_logic lab=nb_u_stack}
C {lab_pin.sym} 1240 240 0 0 {name=l_M16_g sig_type=std_logic lab=lon}
C {lab_pin.sym} 1280 270 0 1 {name=l_M16_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 240 0 1 {name=l_M16_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l_M17_d sig_type=std_logic lab=pa_d_b}
C {lab_pin.sym} 1660 240 0 0 {name=l_M17_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 210 0 1 {name=l_M17_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1700 240 0 1 {name=l_M17_b sig_type=std_logic lab=vddd}
T {NAND then inverter: NMOS switch gate} 1770 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l_M18_d sig_type=std_logic lab=pa_d_b}
C {lab_pin.sym} 2080 240 0 0 {name=l_M18_g sig_type=std_logic lab=lon}
C {lab_pin.sym} 2120 210 0 1 {name=l_M18_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 240 0 1 {name=l_M18_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l_M19_d sig_type=std_logic lab=pa_d_b}
C {lab_pin.sym} -20 440 0 0 {name=l_M19_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 470 0 1 {name=l_M19_s sig_type=std_logic lab=pa_d_b_stack}
C {lab_pin.sym} 20 440 0 1 {name=l_M19_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l_M20_d sig_type=std_logic lab=pa_d_b_stack}
C {lab_pin.sym} 400 440 0 0 {name=l_M20_g sig_type=std_logic lab=lon}
C {lab_pin.sym} 440 470 0 1 {name=l_M20_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l_M20_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l_M21_d sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 820 440 0 0 {name=l_M21_g sig_type=std_logic lab=pa_d_b}
C {lab_pin.sym} 860 410 0 1 {name=l_M21_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 440 0 1 {name=l_M21_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l_M22_d sig_type=std_logic lab=pa_d}
C {lab_pin.sym} 1240 440 0 0 {name=l_M22_g sig_type=std_logic lab=pa_d_b}
C {lab_pin.sym} 1280 470 0 1 {name=l_M22_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l_M22_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l_M23_d sig_type=std_logic lab=pb_d_b}
C {lab_pin.sym} 1660 440 0 0 {name=l_M23_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 410 0 1 {name=l_M23_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1700 440 0 1 {name=l_M23_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l_M24_d sig_type=std_logic lab=pb_d_b}
C {lab_pin.sym} 2080 440 0 0 {name=l_M24_g sig_type=std_logic lab=hin}
C {lab_pin.sym} 2120 410 0 1 {name=l_M24_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 440 0 1 {name=l_M24_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l_M25_d sig_type=std_logic lab=pb_d_b}
C {lab_pin.sym} -20 640 0 0 {name=l_M25_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 670 0 1 {name=l_M25_s sig_type=std_logic lab=pb_d_b_stack}
C {lab_pin.sym} 20 640 0 1 {name=l_M25_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l_M26_d sig_type=std_logic lab=pb_d_b_stack}
C {lab_pin.sym} 400 640 0 0 {name=l_M26_g sig_type=std_logic lab=hin}
C {lab_pin.sym} 440 670 0 1 {name=l_M26_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 640 0 1 {name=l_M26_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l_M27_d sig_type=std_logic lab=pb_d}
C {lab_pin.sym} 820 640 0 0 {name=l_M27_g sig_type=std_logic lab=pb_d_b}
C {lab_pin.sym} 860 610 0 1 {name=l_M27_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 640 0 1 {name=l_M27_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l_M28_d sig_type=std_logic lab=pb_d}
C {lab_pin.sym} 1240 640 0 0 {name=l_M28_g sig_type=std_logic lab=pb_d_b}
C {lab_pin.sym} 1280 670 0 1 {name=l_M28_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 640 0 1 {name=l_M28_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l_M29_d sig_type=std_logic lab=na_d_b}
C {lab_pin.sym} 1660 640 0 0 {name=l_M29_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 610 0 1 {name=l_M29_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1700 640 0 1 {name=l_M29_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l_M30_d sig_type=std_logic lab=na_d_b}
C {lab_pin.sym} 2080 640 0 0 {name=l_M30_g sig_type=std_logic lab=hip}
C {lab_pin.sym} 2120 610 0 1 {name=l_M30_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 640 0 1 {name=l_M30_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l_M31_d sig_type=std_logic lab=na_d_b}
C {lab_pin.sym} -20 840 0 0 {name=l_M31_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 870 0 1 {name=l_M31_s sig_type=std_logic lab=na_d_b_stack}
C {lab_pin.sym} 20 840 0 1 {name=l_M31_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l_M32_d sig_type=std_logic lab=na_d_b_stack}
C {lab_pin.sym} 400 840 0 0 {name=l_M32_g sig_type=std_logic lab=hip}
C {lab_pin.sym} 440 870 0 1 {name=l_M32_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 840 0 1 {name=l_M32_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 840 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l_M33_d sig_type=std_logic lab=na_d}
C {lab_pin.sym} 820 840 0 0 {name=l_M33_g sig_type=std_logic lab=na_d_b}
C {lab_pin.sym} 860 810 0 1 {name=l_M33_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 840 0 1 {name=l_M33_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l_M34_d sig_type=std_logic lab=na_d}
C {lab_pin.sym} 1240 840 0 0 {name=l_M34_g sig_type=std_logic lab=na_d_b}
C {lab_pin.sym} 1280 870 0 1 {name=l_M34_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 840 0 1 {name=l_M34_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 840 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l_M35_d sig_type=std_logic lab=nb_d_b}
C {lab_pin.sym} 1660 840 0 0 {name=l_M35_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 810 0 1 {name=l_M35_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1700 840 0 1 {name=l_M35_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l_M36_d sig_type=std_logic lab=nb_d_b}
C {lab_pin.sym} 2080 840 0 0 {name=l_M36_g sig_type=std_logic lab=lop}
C {lab_pin.sym} 2120 810 0 1 {name=l_M36_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 840 0 1 {name=l_M36_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l_M37_d sig_type=std_logic lab=nb_d_b}
C {lab_pin.sym} -20 1040 0 0 {name=l_M37_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1070 0 1 {name=l_M37_s sig_type=std_logic lab=nb_d_b_stack}
C {lab_pin.sym} 20 1040 0 1 {name=l_M37_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l_M38_d sig_type=std_logic lab=nb_d_b_stack}
C {lab_pin.sym} 400 1040 0 0 {name=l_M38_g sig_type=std_logic lab=lop}
C {lab_pin.sym} 440 1070 0 1 {name=l_M38_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l_M38_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l_M39_d sig_type=std_logic lab=nb_d}
C {lab_pin.sym} 820 1040 0 0 {name=l_M39_g sig_type=std_logic lab=nb_d_b}
C {lab_pin.sym} 860 1010 0 1 {name=l_M39_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 1040 0 1 {name=l_M39_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l_M40_d sig_type=std_logic lab=nb_d}
C {lab_pin.sym} 1240 1040 0 0 {name=l_M40_g sig_type=std_logic lab=nb_d_b}
C {lab_pin.sym} 1280 1070 0 1 {name=l_M40_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1040 0 1 {name=l_M40_b sig_type=std_logic lab=vss}
T {Outside hold every _u line is high and every _d line low. The Cs halves float
from the start of hold until the decisions arrive, because both raw decisions
of a comparator are low during its reset.} -400 1280 0 0 0.25 0.25 {}
T {Half-plate levels in hold
    DAC level   decisions    pa      pb      na      nb
    +1          lop, hip     vrefp   vrefp   vrefn   vrefn
     0          lop, hin     vrefp   vrefn   vrefp   vrefn
    -1          lon, hin     vrefn   vrefn   vrefp   vrefp} -400 1400 0 0 0.25 0.25 {}
