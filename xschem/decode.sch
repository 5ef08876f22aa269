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
C {opin.sym} 2300 -560 0 0 {name=p6 lab=pa_u}
C {opin.sym} 2300 -530 0 0 {name=p7 lab=pa_d}
C {opin.sym} 2300 -500 0 0 {name=p8 lab=pb_u}
C {opin.sym} 2300 -470 0 0 {name=p9 lab=pb_d}
C {opin.sym} 2300 -440 0 0 {name=p10 lab=na_u}
C {opin.sym} 2300 -410 0 0 {name=p11 lab=na_d}
C {opin.sym} 2300 -380 0 0 {name=p12 lab=nb_u}
C {opin.sym} 2300 -350 0 0 {name=p13 lab=nb_d}
C {iopin.sym} -360 -410 0 0 {name=p14 lab=vddd}
C {iopin.sym} -360 -380 0 0 {name=p15 lab=vss}
T {NAND: PMOS switch gate, 5 fF in 150 ps} -100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -470 20 -500 {lab=vddd}
C {lab_pin.sym} 20 -440 0 1 {name=l1 sig_type=std_logic lab=vddd}
N -20 -440 -40 -440 {lab=hold}
C {lab_pin.sym} -40 -440 0 0 {name=l2 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -440 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -470 180 -500 {lab=vddd}
C {lab_pin.sym} 180 -440 0 1 {name=l3 sig_type=std_logic lab=vddd}
N 140 -440 120 -440 {lab=lop}
C {lab_pin.sym} 120 -440 0 0 {name=l4 sig_type=std_logic lab=lop}
N 20 -410 20 -380 {lab=pa_u}
N 180 -410 180 -380 {lab=pa_u}
N 20 -380 180 -380 {lab=pa_u}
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
N 180 -380 300 -380 {lab=pa_u}
C {lab_pin.sym} 300 -380 0 1 {name=l10 sig_type=std_logic lab=pa_u}
T {pa_u: hold and lop} -40 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -470 580 -500 {lab=vddd}
C {lab_pin.sym} 580 -440 0 1 {name=l11 sig_type=std_logic lab=vddd}
N 540 -440 520 -440 {lab=hold}
C {lab_pin.sym} 520 -440 0 0 {name=l12 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -440 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -470 740 -500 {lab=vddd}
C {lab_pin.sym} 740 -440 0 1 {name=l13 sig_type=std_logic lab=vddd}
N 700 -440 680 -440 {lab=hip}
C {lab_pin.sym} 680 -440 0 0 {name=l14 sig_type=std_logic lab=hip}
N 580 -410 580 -380 {lab=pb_u}
N 740 -410 740 -380 {lab=pb_u}
N 580 -380 740 -380 {lab=pb_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -320 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -380 580 -350 {lab=pb_u}
C {lab_pin.sym} 580 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
N 540 -320 520 -320 {lab=hold}
C {lab_pin.sym} 520 -320 0 0 {name=l16 sig_type=std_logic lab=hold}
N 580 -290 580 -260 {lab=pb_u_stack}
C {lab_wire.sym} 580 -275 0 1 {name=l17 sig_type=std_logic lab=pb_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -230 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l18 sig_type=std_logic lab=vss}
N 540 -230 520 -230 {lab=hip}
C {lab_pin.sym} 520 -230 0 0 {name=l19 sig_type=std_logic lab=hip}
N 580 -200 580 -170 {lab=vss}
N 740 -380 860 -380 {lab=pb_u}
C {lab_pin.sym} 860 -380 0 1 {name=l20 sig_type=std_logic lab=pb_u}
T {pb_u: hold and hip} 520 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -440 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -470 1140 -500 {lab=vddd}
C {lab_pin.sym} 1140 -440 0 1 {name=l21 sig_type=std_logic lab=vddd}
N 1100 -440 1080 -440 {lab=hold}
C {lab_pin.sym} 1080 -440 0 0 {name=l22 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -440 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -470 1300 -500 {lab=vddd}
C {lab_pin.sym} 1300 -440 0 1 {name=l23 sig_type=std_logic lab=vddd}
N 1260 -440 1240 -440 {lab=hin}
C {lab_pin.sym} 1240 -440 0 0 {name=l24 sig_type=std_logic lab=hin}
N 1140 -410 1140 -380 {lab=na_u}
N 1300 -410 1300 -380 {lab=na_u}
N 1140 -380 1300 -380 {lab=na_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -320 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -380 1140 -350 {lab=na_u}
C {lab_pin.sym} 1140 -320 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1100 -320 1080 -320 {lab=hold}
C {lab_pin.sym} 1080 -320 0 0 {name=l26 sig_type=std_logic lab=hold}
N 1140 -290 1140 -260 {lab=na_u_stack}
C {lab_wire.sym} 1140 -275 0 1 {name=l27 sig_type=std_logic lab=na_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -230 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1100 -230 1080 -230 {lab=hin}
C {lab_pin.sym} 1080 -230 0 0 {name=l29 sig_type=std_logic lab=hin}
N 1140 -200 1140 -170 {lab=vss}
N 1300 -380 1420 -380 {lab=na_u}
C {lab_pin.sym} 1420 -380 0 1 {name=l30 sig_type=std_logic lab=na_u}
T {na_u: hold and hin} 1080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -440 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -470 1700 -500 {lab=vddd}
C {lab_pin.sym} 1700 -440 0 1 {name=l31 sig_type=std_logic lab=vddd}
N 1660 -440 1640 -440 {lab=hold}
C {lab_pin.sym} 1640 -440 0 0 {name=l32 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -440 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1860 -470 1860 -500 {lab=vddd}
C {lab_pin.sym} 1860 -440 0 1 {name=l33 sig_type=std_logic lab=vddd}
N 1820 -440 1800 -440 {lab=lon}
C {lab_pin.sym} 1800 -440 0 0 {name=l34 sig_type=std_logic lab=lon}
N 1700 -410 1700 -380 {lab=nb_u}
N 1860 -410 1860 -380 {lab=nb_u}
N 1700 -380 1860 -380 {lab=nb_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -320 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 -380 1700 -350 {lab=nb_u}
C {lab_pin.sym} 1700 -320 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1660 -320 1640 -320 {lab=hold}
C {lab_pin.sym} 1640 -320 0 0 {name=l36 sig_type=std_logic lab=hold}
N 1700 -290 1700 -260 {lab=nb_u_stack}
C {lab_wire.sym} 1700 -275 0 1 {name=l37 sig_type=std_logic lab=nb_u_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -230 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1660 -230 1640 -230 {lab=lon}
C {lab_pin.sym} 1640 -230 0 0 {name=l39 sig_type=std_logic lab=lon}
N 1700 -200 1700 -170 {lab=vss}
N 1860 -380 1980 -380 {lab=nb_u}
C {lab_pin.sym} 1980 -380 0 1 {name=l40 sig_type=std_logic lab=nb_u}
T {nb_u: hold and lon} 1640 -530 0 0 0.2 0.2 {}
N -140 -500 1880 -500 {lab=vddd}
C {lab_pin.sym} -140 -500 0 0 {name=l41 sig_type=std_logic lab=vddd}
N -140 -170 1880 -170 {lab=vss}
C {lab_pin.sym} -140 -170 0 0 {name=l42 sig_type=std_logic lab=vss}
T {NAND then inverter: NMOS switch gate} -100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 130 20 100 {lab=vddd}
C {lab_pin.sym} 20 160 0 1 {name=l43 sig_type=std_logic lab=vddd}
N -20 160 -40 160 {lab=hold}
C {lab_pin.sym} -40 160 0 0 {name=l44 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 130 180 100 {lab=vddd}
C {lab_pin.sym} 180 160 0 1 {name=l45 sig_type=std_logic lab=vddd}
N 140 160 120 160 {lab=lon}
C {lab_pin.sym} 120 160 0 0 {name=l46 sig_type=std_logic lab=lon}
N 20 190 20 220 {lab=pa_d_b}
N 180 190 180 220 {lab=pa_d_b}
N 20 220 180 220 {lab=pa_d_b}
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
N 180 220 280 220 {lab=pa_d_b}
C {lab_wire.sym} 230 220 0 0 {name=l52 sig_type=std_logic lab=pa_d_b}
N 280 160 280 220 {lab=pa_d_b}
N 280 220 280 310 {lab=pa_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 160 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 160 300 160 {lab=pa_d_b}
N 340 130 340 100 {lab=vddd}
C {lab_pin.sym} 340 160 0 1 {name=l53 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 310 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 310 300 310 {lab=pa_d_b}
C {lab_pin.sym} 340 310 0 1 {name=l54 sig_type=std_logic lab=vss}
N 340 340 340 430 {lab=vss}
N 340 190 340 235 {lab=pa_d}
N 340 235 340 280 {lab=pa_d}
N 340 235 440 235 {lab=pa_d}
C {lab_pin.sym} 440 235 0 1 {name=l55 sig_type=std_logic lab=pa_d}
T {pa_d: hold and lon, inverted} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 130 580 100 {lab=vddd}
C {lab_pin.sym} 580 160 0 1 {name=l56 sig_type=std_logic lab=vddd}
N 540 160 520 160 {lab=hold}
C {lab_pin.sym} 520 160 0 0 {name=l57 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 130 740 100 {lab=vddd}
C {lab_pin.sym} 740 160 0 1 {name=l58 sig_type=std_logic lab=vddd}
N 700 160 680 160 {lab=hin}
C {lab_pin.sym} 680 160 0 0 {name=l59 sig_type=std_logic lab=hin}
N 580 190 580 220 {lab=pb_d_b}
N 740 190 740 220 {lab=pb_d_b}
N 580 220 740 220 {lab=pb_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 220 580 250 {lab=pb_d_b}
C {lab_pin.sym} 580 280 0 1 {name=l60 sig_type=std_logic lab=vss}
N 540 280 520 280 {lab=hold}
C {lab_pin.sym} 520 280 0 0 {name=l61 sig_type=std_logic lab=hold}
N 580 310 580 340 {lab=pb_d_b_stack}
C {lab_wire.sym} 580 325 0 1 {name=l62 sig_type=std_logic lab=pb_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 370 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l63 sig_type=std_logic lab=vss}
N 540 370 520 370 {lab=hin}
C {lab_pin.sym} 520 370 0 0 {name=l64 sig_type=std_logic lab=hin}
N 580 400 580 430 {lab=vss}
N 740 220 840 220 {lab=pb_d_b}
C {lab_wire.sym} 790 220 0 0 {name=l65 sig_type=std_logic lab=pb_d_b}
N 840 160 840 220 {lab=pb_d_b}
N 840 220 840 310 {lab=pb_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 840 160 860 160 {lab=pb_d_b}
N 900 130 900 100 {lab=vddd}
C {lab_pin.sym} 900 160 0 1 {name=l66 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 310 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 310 860 310 {lab=pb_d_b}
C {lab_pin.sym} 900 310 0 1 {name=l67 sig_type=std_logic lab=vss}
N 900 340 900 430 {lab=vss}
N 900 190 900 235 {lab=pb_d}
N 900 235 900 280 {lab=pb_d}
N 900 235 1000 235 {lab=pb_d}
C {lab_pin.sym} 1000 235 0 1 {name=l68 sig_type=std_logic lab=pb_d}
T {pb_d: hold and hin, inverted} 520 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 130 1140 100 {lab=vddd}
C {lab_pin.sym} 1140 160 0 1 {name=l69 sig_type=std_logic lab=vddd}
N 1100 160 1080 160 {lab=hold}
C {lab_pin.sym} 1080 160 0 0 {name=l70 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 160 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 130 1300 100 {lab=vddd}
C {lab_pin.sym} 1300 160 0 1 {name=l71 sig_type=std_logic lab=vddd}
N 1260 160 1240 160 {lab=hip}
C {lab_pin.sym} 1240 160 0 0 {name=l72 sig_type=std_logic lab=hip}
N 1140 190 1140 220 {lab=na_d_b}
N 1300 190 1300 220 {lab=na_d_b}
N 1140 220 1300 220 {lab=na_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 280 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 220 1140 250 {lab=na_d_b}
C {lab_pin.sym} 1140 280 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1100 280 1080 280 {lab=hold}
C {lab_pin.sym} 1080 280 0 0 {name=l74 sig_type=std_logic lab=hold}
N 1140 310 1140 340 {lab=na_d_b_stack}
C {lab_wire.sym} 1140 325 0 1 {name=l75 sig_type=std_logic lab=na_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 370 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l76 sig_type=std_logic lab=vss}
N 1100 370 1080 370 {lab=hip}
C {lab_pin.sym} 1080 370 0 0 {name=l77 sig_type=std_logic lab=hip}
N 1140 400 1140 430 {lab=vss}
N 1300 220 1400 220 {lab=na_d_b}
C {lab_wire.sym} 1350 220 0 0 {name=l78 sig_type=std_logic lab=na_d_b}
N 1400 160 1400 220 {lab=na_d_b}
N 1400 220 1400 310 {lab=na_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 160 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1400 160 1420 160 {lab=na_d_b}
N 1460 130 1460 100 {lab=vddd}
C {lab_pin.sym} 1460 160 0 1 {name=l79 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 310 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 310 1420 310 {lab=na_d_b}
C {lab_pin.sym} 1460 310 0 1 {name=l80 sig_type=std_logic lab=vss}
N 1460 340 1460 430 {lab=vss}
N 1460 190 1460 235 {lab=na_d}
N 1460 235 1460 280 {lab=na_d}
N 1460 235 1560 235 {lab=na_d}
C {lab_pin.sym} 1560 235 0 1 {name=l81 sig_type=std_logic lab=na_d}
T {na_d: hold and hip, inverted} 1080 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 160 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 130 1700 100 {lab=vddd}
C {lab_pin.sym} 1700 160 0 1 {name=l82 sig_type=std_logic lab=vddd}
N 1660 160 1640 160 {lab=hold}
C {lab_pin.sym} 1640 160 0 0 {name=l83 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 160 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1860 130 1860 100 {lab=vddd}
C {lab_pin.sym} 1860 160 0 1 {name=l84 sig_type=std_logic lab=vddd}
N 1820 160 1800 160 {lab=lop}
C {lab_pin.sym} 1800 160 0 0 {name=l85 sig_type=std_logic lab=lop}
N 1700 190 1700 220 {lab=nb_d_b}
N 1860 190 1860 220 {lab=nb_d_b}
N 1700 220 1860 220 {lab=nb_d_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 220 1700 250 {lab=nb_d_b}
C {lab_pin.sym} 1700 280 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1660 280 1640 280 {lab=hold}
C {lab_pin.sym} 1640 280 0 0 {name=l87 sig_type=std_logic lab=hold}
N 1700 310 1700 340 {lab=nb_d_b_stack}
C {lab_wire.sym} 1700 325 0 1 {name=l88 sig_type=std_logic lab=nb_d_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 370 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1660 370 1640 370 {lab=lop}
C {lab_pin.sym} 1640 370 0 0 {name=l90 sig_type=std_logic lab=lop}
N 1700 400 1700 430 {lab=vss}
N 1860 220 1960 220 {lab=nb_d_b}
C {lab_wire.sym} 1910 220 0 0 {name=l91 sig_type=std_logic lab=nb_d_b}
N 1960 160 1960 220 {lab=nb_d_b}
N 1960 220 1960 310 {lab=nb_d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1960 160 1980 160 {lab=nb_d_b}
N 2020 130 2020 100 {lab=vddd}
C {lab_pin.sym} 2020 160 0 1 {name=l92 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 310 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 310 1980 310 {lab=nb_d_b}
C {lab_pin.sym} 2020 310 0 1 {name=l93 sig_type=std_logic lab=vss}
N 2020 340 2020 430 {lab=vss}
N 2020 190 2020 235 {lab=nb_d}
N 2020 235 2020 280 {lab=nb_d}
N 2020 235 2120 235 {lab=nb_d}
C {lab_pin.sym} 2120 235 0 1 {name=l94 sig_type=std_logic lab=nb_d}
T {nb_d: hold and lop, inverted} 1640 70 0 0 0.2 0.2 {}
N -140 100 2060 100 {lab=vddd}
C {lab_pin.sym} -140 100 0 0 {name=l95 sig_type=std_logic lab=vddd}
N -140 430 2060 430 {lab=vss}
C {lab_pin.sym} -140 430 0 0 {name=l96 sig_type=std_logic lab=vss}
T {Outside hold every _u line is high and every _d line low. The Cs halves float
from the start of hold until the decisions arrive, because both raw decisions
of a comparator are low during its reset.} -400 560 0 0 0.25 0.25 {}
T {Half-plate levels in hold
    DAC level   decisions    pa      pb      na      nb
    +1          lop, hip     vrefp   vrefp   vrefn   vrefn
     0          lop, hin     vrefp   vrefn   vrefp   vrefn
    -1          lon, hin     vrefn   vrefn   vrefp   vrefp} -400 680 0 0 0.25 0.25 {}
