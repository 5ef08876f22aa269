v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
decode.sch  Three-level DAC switch decoder
--------------------------------------------------------} -400 -720 0 0 0.3 0.3 {}
C {ipin.sym} -360 -560 0 0 {name=p1 lab=hip}
C {ipin.sym} -360 -530 0 0 {name=p2 lab=hin}
C {ipin.sym} -360 -500 0 0 {name=p3 lab=lop}
C {ipin.sym} -360 -470 0 0 {name=p4 lab=lon}
C {ipin.sym} -360 -440 0 0 {name=p5 lab=hold}
C {opin.sym} 2600 -560 0 0 {name=p6 lab=pa_u}
C {opin.sym} 2600 -530 0 0 {name=p7 lab=pa_d}
C {opin.sym} 2600 -500 0 0 {name=p8 lab=pb_u}
C {opin.sym} 2600 -470 0 0 {name=p9 lab=pb_d}
C {opin.sym} 2600 -440 0 0 {name=p10 lab=na_u}
C {opin.sym} 2600 -410 0 0 {name=p11 lab=na_d}
C {opin.sym} 2600 -380 0 0 {name=p12 lab=nb_u}
C {opin.sym} 2600 -350 0 0 {name=p13 lab=nb_d}
C {iopin.sym} -360 -410 0 0 {name=p14 lab=vddd}
C {iopin.sym} -360 -380 0 0 {name=p15 lab=vss}
T {NAND: PMOS switch gate, 5 fF in 150 ps} -100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -470 20 -500 {lab=vddd}
C {lab_pin.sym} 20 -440 0 1 {name=l1 sig_type=std_logic lab=vddd}
N -20 -440 -40 -440 {lab=hold}
C {lab_pin.sym} -40 -440 0 0 {name=l2 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -470 220 -500 {lab=vddd}
C {lab_pin.sym} 220 -440 0 1 {name=l3 sig_type=std_logic lab=vddd}
N 180 -440 160 -440 {lab=lop}
C {lab_pin.sym} 160 -440 0 0 {name=l4 sig_type=std_logic lab=lop}
N 20 -410 20 -380 {lab=pa_u}
N 220 -410 220 -380 {lab=pa_u}
N 20 -380 220 -380 {lab=pa_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -380 20 -350 {lab=pa_u}
C {lab_pin.sym} 20 -320 0 1 {name=l5 sig_type=std_logic lab=vss}
N -20 -320 -40 -320 {lab=hold}
C {lab_pin.sym} -40 -320 0 0 {name=l6 sig_type=std_logic lab=hold}
N 20 -290 20 -260 {lab=pa_u_stack}
C {lab_wire.sym} 20 -275 0 1 {name=l7 sig_type=std_logic lab=pa_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=vss}
N -20 -230 -40 -230 {lab=lop}
C {lab_pin.sym} -40 -230 0 0 {name=l9 sig_type=std_logic lab=lop}
N 20 -200 20 -170 {lab=vss}
N 220 -380 340 -380 {lab=pa_u}
C {lab_pin.sym} 340 -380 0 1 {name=l10 sig_type=std_logic lab=pa_u}
T {pa_u: hold and lop} -40 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -440 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -470 660 -500 {lab=vddd}
C {lab_pin.sym} 660 -440 0 1 {name=l11 sig_type=std_logic lab=vddd}
N 620 -440 600 -440 {lab=hold}
C {lab_pin.sym} 600 -440 0 0 {name=l12 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -440 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -470 860 -500 {lab=vddd}
C {lab_pin.sym} 860 -440 0 1 {name=l13 sig_type=std_logic lab=vddd}
N 820 -440 800 -440 {lab=hip}
C {lab_pin.sym} 800 -440 0 0 {name=l14 sig_type=std_logic lab=hip}
N 660 -410 660 -380 {lab=pb_u}
N 860 -410 860 -380 {lab=pb_u}
N 660 -380 860 -380 {lab=pb_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -320 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -380 660 -350 {lab=pb_u}
C {lab_pin.sym} 660 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
N 620 -320 600 -320 {lab=hold}
C {lab_pin.sym} 600 -320 0 0 {name=l16 sig_type=std_logic lab=hold}
N 660 -290 660 -260 {lab=pb_u_stack}
C {lab_wire.sym} 660 -275 0 1 {name=l17 sig_type=std_logic lab=pb_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -230 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l18 sig_type=std_logic lab=vss}
N 620 -230 600 -230 {lab=hip}
C {lab_pin.sym} 600 -230 0 0 {name=l19 sig_type=std_logic lab=hip}
N 660 -200 660 -170 {lab=vss}
N 860 -380 980 -380 {lab=pb_u}
C {lab_pin.sym} 980 -380 0 1 {name=l20 sig_type=std_logic lab=pb_u}
T {pb_u: hold and hip} 600 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -440 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -470 1300 -500 {lab=vddd}
C {lab_pin.sym} 1300 -440 0 1 {name=l21 sig_type=std_logic lab=vddd}
N 1260 -440 1240 -440 {lab=hold}
C {lab_pin.sym} 1240 -440 0 0 {name=l22 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -440 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 -470 1500 -500 {lab=vddd}
C {lab_pin.sym} 1500 -440 0 1 {name=l23 sig_type=std_logic lab=vddd}
N 1460 -440 1440 -440 {lab=hin}
C {lab_pin.sym} 1440 -440 0 0 {name=l24 sig_type=std_logic lab=hin}
N 1300 -410 1300 -380 {lab=na_u}
N 1500 -410 1500 -380 {lab=na_u}
N 1300 -380 1500 -380 {lab=na_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -320 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -380 1300 -350 {lab=na_u}
C {lab_pin.sym} 1300 -320 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1260 -320 1240 -320 {lab=hold}
C {lab_pin.sym} 1240 -320 0 0 {name=l26 sig_type=std_logic lab=hold}
N 1300 -290 1300 -260 {lab=na_u_stack}
C {lab_wire.sym} 1300 -275 0 1 {name=l27 sig_type=std_logic lab=na_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -230 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1260 -230 1240 -230 {lab=hin}
C {lab_pin.sym} 1240 -230 0 0 {name=l29 sig_type=std_logic lab=hin}
N 1300 -200 1300 -170 {lab=vss}
N 1500 -380 1620 -380 {lab=na_u}
C {lab_pin.sym} 1620 -380 0 1 {name=l30 sig_type=std_logic lab=na_u}
T {na_u: hold and hin} 1240 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -440 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 -470 1940 -500 {lab=vddd}
C {lab_pin.sym} 1940 -440 0 1 {name=l31 sig_type=std_logic lab=vddd}
N 1900 -440 1880 -440 {lab=hold}
C {lab_pin.sym} 1880 -440 0 0 {name=l32 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -440 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2140 -470 2140 -500 {lab=vddd}
C {lab_pin.sym} 2140 -440 0 1 {name=l33 sig_type=std_logic lab=vddd}
N 2100 -440 2080 -440 {lab=lon}
C {lab_pin.sym} 2080 -440 0 0 {name=l34 sig_type=std_logic lab=lon}
N 1940 -410 1940 -380 {lab=nb_u}
N 2140 -410 2140 -380 {lab=nb_u}
N 1940 -380 2140 -380 {lab=nb_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -320 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 -380 1940 -350 {lab=nb_u}
C {lab_pin.sym} 1940 -320 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1900 -320 1880 -320 {lab=hold}
C {lab_pin.sym} 1880 -320 0 0 {name=l36 sig_type=std_logic lab=hold}
N 1940 -290 1940 -260 {lab=nb_u_stack}
C {lab_wire.sym} 1940 -275 0 1 {name=l37 sig_type=std_logic lab=nb_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -230 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1900 -230 1880 -230 {lab=lon}
C {lab_pin.sym} 1880 -230 0 0 {name=l39 sig_type=std_logic lab=lon}
N 1940 -200 1940 -170 {lab=vss}
N 2140 -380 2260 -380 {lab=nb_u}
C {lab_pin.sym} 2260 -380 0 1 {name=l40 sig_type=std_logic lab=nb_u}
T {nb_u: hold and lon} 1880 -530 0 0 0.2 0.2 {}
N -140 -500 2160 -500 {lab=vddd}
C {lab_pin.sym} -140 -500 0 0 {name=l41 sig_type=std_logic lab=vddd}
N -140 -170 2160 -170 {lab=vss}
C {lab_pin.sym} -140 -170 0 0 {name=l42 sig_type=std_logic lab=vss}
T {NAND then inverter: NMOS switch gate} -100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 130 20 100 {lab=vddd}
C {lab_pin.sym} 20 160 0 1 {name=l43 sig_type=std_logic lab=vddd}
N -20 160 -40 160 {lab=hold}
C {lab_pin.sym} -40 160 0 0 {name=l44 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 130 220 100 {lab=vddd}
C {lab_pin.sym} 220 160 0 1 {name=l45 sig_type=std_logic lab=vddd}
N 180 160 160 160 {lab=lon}
C {lab_pin.sym} 160 160 0 0 {name=l46 sig_type=std_logic lab=lon}
N 20 190 20 220 {lab=pa_d_b}
N 220 190 220 220 {lab=pa_d_b}
N 20 220 220 220 {lab=pa_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 220 20 250 {lab=pa_d_b}
C {lab_pin.sym} 20 280 0 1 {name=l47 sig_type=std_logic lab=vss}
N -20 280 -40 280 {lab=hold}
C {lab_pin.sym} -40 280 0 0 {name=l48 sig_type=std_logic lab=hold}
N 20 310 20 340 {lab=pa_d_b_stack}
C {lab_wire.sym} 20 325 0 1 {name=l49 sig_type=std_logic lab=pa_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l50 sig_type=std_logic lab=vss}
N -20 370 -40 370 {lab=lon}
C {lab_pin.sym} -40 370 0 0 {name=l51 sig_type=std_logic lab=lon}
N 20 400 20 430 {lab=vss}
N 220 220 320 220 {lab=pa_d_b}
C {lab_wire.sym} 290 220 0 0 {name=l52 sig_type=std_logic lab=pa_d_b}
N 320 160 320 220 {lab=pa_d_b}
N 320 220 320 310 {lab=pa_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 160 340 160 {lab=pa_d_b}
N 380 130 380 100 {lab=vddd}
C {lab_pin.sym} 380 160 0 1 {name=l53 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 310 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 310 340 310 {lab=pa_d_b}
C {lab_pin.sym} 380 310 0 1 {name=l54 sig_type=std_logic lab=vss}
N 380 340 380 430 {lab=vss}
N 380 190 380 235 {lab=pa_d}
N 380 235 380 280 {lab=pa_d}
N 380 235 480 235 {lab=pa_d}
C {lab_pin.sym} 480 235 0 1 {name=l55 sig_type=std_logic lab=pa_d}
T {pa_d: hold and lon, inverted} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 160 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 130 660 100 {lab=vddd}
C {lab_pin.sym} 660 160 0 1 {name=l56 sig_type=std_logic lab=vddd}
N 620 160 600 160 {lab=hold}
C {lab_pin.sym} 600 160 0 0 {name=l57 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 160 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 130 860 100 {lab=vddd}
C {lab_pin.sym} 860 160 0 1 {name=l58 sig_type=std_logic lab=vddd}
N 820 160 800 160 {lab=hin}
C {lab_pin.sym} 800 160 0 0 {name=l59 sig_type=std_logic lab=hin}
N 660 190 660 220 {lab=pb_d_b}
N 860 190 860 220 {lab=pb_d_b}
N 660 220 860 220 {lab=pb_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 280 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 220 660 250 {lab=pb_d_b}
C {lab_pin.sym} 660 280 0 1 {name=l60 sig_type=std_logic lab=vss}
N 620 280 600 280 {lab=hold}
C {lab_pin.sym} 600 280 0 0 {name=l61 sig_type=std_logic lab=hold}
N 660 310 660 340 {lab=pb_d_b_stack}
C {lab_wire.sym} 660 325 0 1 {name=l62 sig_type=std_logic lab=pb_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 370 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l63 sig_type=std_logic lab=vss}
N 620 370 600 370 {lab=hin}
C {lab_pin.sym} 600 370 0 0 {name=l64 sig_type=std_logic lab=hin}
N 660 400 660 430 {lab=vss}
N 860 220 960 220 {lab=pb_d_b}
C {lab_wire.sym} 930 220 0 0 {name=l65 sig_type=std_logic lab=pb_d_b}
N 960 160 960 220 {lab=pb_d_b}
N 960 220 960 310 {lab=pb_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 160 980 160 {lab=pb_d_b}
N 1020 130 1020 100 {lab=vddd}
C {lab_pin.sym} 1020 160 0 1 {name=l66 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 310 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 310 980 310 {lab=pb_d_b}
C {lab_pin.sym} 1020 310 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1020 340 1020 430 {lab=vss}
N 1020 190 1020 235 {lab=pb_d}
N 1020 235 1020 280 {lab=pb_d}
N 1020 235 1120 235 {lab=pb_d}
C {lab_pin.sym} 1120 235 0 1 {name=l68 sig_type=std_logic lab=pb_d}
T {pb_d: hold and hin, inverted} 600 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 160 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 130 1300 100 {lab=vddd}
C {lab_pin.sym} 1300 160 0 1 {name=l69 sig_type=std_logic lab=vddd}
N 1260 160 1240 160 {lab=hold}
C {lab_pin.sym} 1240 160 0 0 {name=l70 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 160 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 130 1500 100 {lab=vddd}
C {lab_pin.sym} 1500 160 0 1 {name=l71 sig_type=std_logic lab=vddd}
N 1460 160 1440 160 {lab=hip}
C {lab_pin.sym} 1440 160 0 0 {name=l72 sig_type=std_logic lab=hip}
N 1300 190 1300 220 {lab=na_d_b}
N 1500 190 1500 220 {lab=na_d_b}
N 1300 220 1500 220 {lab=na_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 280 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 220 1300 250 {lab=na_d_b}
C {lab_pin.sym} 1300 280 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1260 280 1240 280 {lab=hold}
C {lab_pin.sym} 1240 280 0 0 {name=l74 sig_type=std_logic lab=hold}
N 1300 310 1300 340 {lab=na_d_b_stack}
C {lab_wire.sym} 1300 325 0 1 {name=l75 sig_type=std_logic lab=na_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 370 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l76 sig_type=std_logic lab=vss}
N 1260 370 1240 370 {lab=hip}
C {lab_pin.sym} 1240 370 0 0 {name=l77 sig_type=std_logic lab=hip}
N 1300 400 1300 430 {lab=vss}
N 1500 220 1600 220 {lab=na_d_b}
C {lab_wire.sym} 1570 220 0 0 {name=l78 sig_type=std_logic lab=na_d_b}
N 1600 160 1600 220 {lab=na_d_b}
N 1600 220 1600 310 {lab=na_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 160 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 160 1620 160 {lab=na_d_b}
N 1660 130 1660 100 {lab=vddd}
C {lab_pin.sym} 1660 160 0 1 {name=l79 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 310 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 310 1620 310 {lab=na_d_b}
C {lab_pin.sym} 1660 310 0 1 {name=l80 sig_type=std_logic lab=vss}
N 1660 340 1660 430 {lab=vss}
N 1660 190 1660 235 {lab=na_d}
N 1660 235 1660 280 {lab=na_d}
N 1660 235 1760 235 {lab=na_d}
C {lab_pin.sym} 1760 235 0 1 {name=l81 sig_type=std_logic lab=na_d}
T {na_d: hold and hip, inverted} 1240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 160 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 130 1940 100 {lab=vddd}
C {lab_pin.sym} 1940 160 0 1 {name=l82 sig_type=std_logic lab=vddd}
N 1900 160 1880 160 {lab=hold}
C {lab_pin.sym} 1880 160 0 0 {name=l83 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 160 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2140 130 2140 100 {lab=vddd}
C {lab_pin.sym} 2140 160 0 1 {name=l84 sig_type=std_logic lab=vddd}
N 2100 160 2080 160 {lab=lop}
C {lab_pin.sym} 2080 160 0 0 {name=l85 sig_type=std_logic lab=lop}
N 1940 190 1940 220 {lab=nb_d_b}
N 2140 190 2140 220 {lab=nb_d_b}
N 1940 220 2140 220 {lab=nb_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 280 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 220 1940 250 {lab=nb_d_b}
C {lab_pin.sym} 1940 280 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1900 280 1880 280 {lab=hold}
C {lab_pin.sym} 1880 280 0 0 {name=l87 sig_type=std_logic lab=hold}
N 1940 310 1940 340 {lab=nb_d_b_stack}
C {lab_wire.sym} 1940 325 0 1 {name=l88 sig_type=std_logic lab=nb_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 370 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1900 370 1880 370 {lab=lop}
C {lab_pin.sym} 1880 370 0 0 {name=l90 sig_type=std_logic lab=lop}
N 1940 400 1940 430 {lab=vss}
N 2140 220 2240 220 {lab=nb_d_b}
C {lab_wire.sym} 2210 220 0 0 {name=l91 sig_type=std_logic lab=nb_d_b}
N 2240 160 2240 220 {lab=nb_d_b}
N 2240 220 2240 310 {lab=nb_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 160 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2240 160 2260 160 {lab=nb_d_b}
N 2300 130 2300 100 {lab=vddd}
C {lab_pin.sym} 2300 160 0 1 {name=l92 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 310 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2240 310 2260 310 {lab=nb_d_b}
C {lab_pin.sym} 2300 310 0 1 {name=l93 sig_type=std_logic lab=vss}
N 2300 340 2300 430 {lab=vss}
N 2300 190 2300 235 {lab=nb_d}
N 2300 235 2300 280 {lab=nb_d}
N 2300 235 2400 235 {lab=nb_d}
C {lab_pin.sym} 2400 235 0 1 {name=l94 sig_type=std_logic lab=nb_d}
T {nb_d: hold and lop, inverted} 1880 70 0 0 0.2 0.2 {}
N -140 100 2340 100 {lab=vddd}
C {lab_pin.sym} -140 100 0 0 {name=l95 sig_type=std_logic lab=vddd}
N -140 430 2340 430 {lab=vss}
C {lab_pin.sym} -140 430 0 0 {name=l96 sig_type=std_logic lab=vss}
T {Outside hold every _u line is high and every _d line low. The Cs halves float
from the start of hold until the decisions arrive, because both raw decisions
of a comparator are low during its reset.} -400 560 0 0 0.25 0.25 {}
T {Half-plate levels in hold
    DAC level   decisions    pa      pb      na      nb
    +1          lop, hip     vrefp   vrefp   vrefn   vrefn
     0          lop, hin     vrefp   vrefn   vrefp   vrefn
    -1          lon, hin     vrefn   vrefn   vrefp   vrefp} -400 680 0 0 0.25 0.25 {}
