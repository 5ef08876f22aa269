v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
strongarm.sch  PMOS-input StrongARM latch with NOR hold latch
--------------------------------------------------------} -700 -640 0 0 0.3 0.3 {}
C {ipin.sym} -640 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 -490 0 0 {name=p2 lab=inn}
C {ipin.sym} -640 -460 0 0 {name=p3 lab=clk}
C {opin.sym} -640 -430 0 0 {name=p4 lab=outp}
C {opin.sym} -640 -400 0 0 {name=p5 lab=outn}
C {opin.sym} -640 -370 0 0 {name=p6 lab=decp}
C {opin.sym} -640 -340 0 0 {name=p7 lab=decn}
C {iopin.sym} -640 -310 0 0 {name=p8 lab=vddd}
C {iopin.sym} -640 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -420 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -450 0 -470 {lab=vddd}
C {lab_pin.sym} 0 -470 3 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 0 -420 0 1 {name=l2 sig_type=std_logic lab=vddd}
N -40 -420 -60 -420 {lab=clk}
C {lab_pin.sym} -60 -420 0 0 {name=l3 sig_type=std_logic lab=clk}
N 0 -390 0 -370 {lab=tail}
N -160 -370 0 -370 {lab=tail}
N 0 -370 160 -370 {lab=tail}
C {lab_wire.sym} -80 -370 0 0 {name=l4 sig_type=std_logic lab=tail}
T {tail: evaluates while clk low. A narrow tail lowers the pair overdrive and raises its gain} 30 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -320 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -320 0 1 {name=M3 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 -370 -160 -350 {lab=tail}
N 160 -370 160 -350 {lab=tail}
C {lab_pin.sym} -160 -320 0 1 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 160 -320 0 0 {name=l6 sig_type=std_logic lab=vddd}
N -200 -320 -220 -320 {lab=inp}
C {lab_pin.sym} -220 -320 0 0 {name=l7 sig_type=std_logic lab=inp}
N 200 -320 220 -320 {lab=inn}
C {lab_pin.sym} 220 -320 0 1 {name=l8 sig_type=std_logic lab=inn}
T {input pair: 0.26 um long, since length spread at 0.13 um set the offset} 210 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -220 0 1 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -220 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 1 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 -290 -160 -270 {lab=sidep}
N -160 -270 -160 -250 {lab=sidep}
N -160 -270 -280 -270 {lab=sidep}
C {lab_wire.sym} -220 -270 0 0 {name=l9 sig_type=std_logic lab=sidep}
N 160 -290 160 -270 {lab=siden}
N 160 -270 160 -250 {lab=siden}
N 160 -270 280 -270 {lab=siden}
C {lab_wire.sym} 220 -270 0 0 {name=l10 sig_type=std_logic lab=siden}
C {lab_pin.sym} -160 -220 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 160 -220 0 0 {name=l12 sig_type=std_logic lab=vddd}
N -320 -240 -340 -240 {lab=clk}
C {lab_pin.sym} -340 -240 0 0 {name=l13 sig_type=std_logic lab=clk}
N -280 -210 -280 -190 {lab=vss}
C {lab_pin.sym} -280 -190 1 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -240 0 1 {name=l15 sig_type=std_logic lab=vss}
N 320 -240 340 -240 {lab=clk}
C {lab_pin.sym} 340 -240 0 1 {name=l16 sig_type=std_logic lab=clk}
N 280 -210 280 -190 {lab=vss}
C {lab_pin.sym} 280 -190 1 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -240 0 0 {name=l18 sig_type=std_logic lab=vss}
T {reset to vss} 330 -250 0 0 0.2 0.2 {}
T {cross-coupled pmos: wide for offset, minimum length for speed} 210 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -100 0 1 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 -190 -160 -170 {lab=regp}
N -160 -170 -160 -140 {lab=regp}
N -160 -140 -160 -130 {lab=regp}
N -160 -170 -280 -170 {lab=regp}
C {lab_wire.sym} -220 -170 0 0 {name=l19 sig_type=std_logic lab=regp}
N 160 -190 160 -170 {lab=regn}
N 160 -170 160 -160 {lab=regn}
N 160 -160 160 -130 {lab=regn}
N 160 -170 280 -170 {lab=regn}
C {lab_wire.sym} 220 -170 0 0 {name=l20 sig_type=std_logic lab=regn}
N -120 -220 -120 -160 {lab=regn}
N -120 -160 -120 -100 {lab=regn}
N -120 -160 160 -160 {lab=regn}
N 120 -220 120 -140 {lab=regp}
N 120 -140 120 -100 {lab=regp}
N -160 -140 120 -140 {lab=regp}
C {lab_pin.sym} -160 -100 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -100 0 0 {name=l22 sig_type=std_logic lab=vss}
N -160 -70 -160 -50 {lab=vss}
C {lab_pin.sym} -160 -50 1 1 {name=l23 sig_type=std_logic lab=vss}
N 160 -70 160 -50 {lab=vss}
C {lab_pin.sym} 160 -50 1 1 {name=l24 sig_type=std_logic lab=vss}
N -320 -140 -340 -140 {lab=clk}
C {lab_pin.sym} -340 -140 0 0 {name=l25 sig_type=std_logic lab=clk}
N -280 -110 -280 -90 {lab=vss}
C {lab_pin.sym} -280 -90 1 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -140 0 1 {name=l27 sig_type=std_logic lab=vss}
N 320 -140 340 -140 {lab=clk}
C {lab_pin.sym} 340 -140 0 1 {name=l28 sig_type=std_logic lab=clk}
N 280 -110 280 -90 {lab=vss}
C {lab_pin.sym} 280 -90 1 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -140 0 0 {name=l30 sig_type=std_logic lab=vss}
T {cross-coupled nmos: wide for offset, minimum length for speed} 210 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -370 540 -360 {lab=decp_b}
N 540 -360 540 -350 {lab=decp_b}
N 540 -360 600 -360 {lab=decp_b}
N 500 -400 500 -360 {lab=regp}
N 500 -360 500 -320 {lab=regp}
N 460 -360 500 -360 {lab=regp}
N 540 -430 540 -450 {lab=vddd}
C {lab_pin.sym} 540 -450 3 1 {name=l31 sig_type=std_logic lab=vddd}
N 540 -290 540 -270 {lab=vss}
C {lab_pin.sym} 540 -270 1 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -400 0 1 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 540 -320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -360 0 0 {name=l35 sig_type=std_logic lab=regp}
C {lab_wire.sym} 570 -360 0 0 {name=l36 sig_type=std_logic lab=decp_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -400 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -320 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -370 680 -360 {lab=decp}
N 680 -360 680 -350 {lab=decp}
N 680 -360 740 -360 {lab=decp}
N 640 -400 640 -360 {lab=decp_b}
N 640 -360 640 -320 {lab=decp_b}
N 600 -360 640 -360 {lab=decp_b}
N 680 -430 680 -450 {lab=vddd}
C {lab_pin.sym} 680 -450 3 1 {name=l37 sig_type=std_logic lab=vddd}
N 680 -290 680 -270 {lab=vss}
C {lab_pin.sym} 680 -270 1 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 680 -320 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -360 0 1 {name=l41 sig_type=std_logic lab=decp}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -40 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -90 540 -80 {lab=decn_b}
N 540 -80 540 -70 {lab=decn_b}
N 540 -80 600 -80 {lab=decn_b}
N 500 -120 500 -80 {lab=regn}
N 500 -80 500 -40 {lab=regn}
N 460 -80 500 -80 {lab=regn}
N 540 -150 540 -170 {lab=vddd}
C {lab_pin.sym} 540 -170 3 1 {name=l42 sig_type=std_logic lab=vddd}
N 540 -10 540 10 {lab=vss}
C {lab_pin.sym} 540 10 1 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -120 0 1 {name=l44 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 540 -40 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -80 0 0 {name=l46 sig_type=std_logic lab=regn}
C {lab_wire.sym} 570 -80 0 0 {name=l47 sig_type=std_logic lab=decn_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -120 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -40 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -90 680 -80 {lab=decn}
N 680 -80 680 -70 {lab=decn}
N 680 -80 740 -80 {lab=decn}
N 640 -120 640 -80 {lab=decn_b}
N 640 -80 640 -40 {lab=decn_b}
N 600 -80 640 -80 {lab=decn_b}
N 680 -150 680 -170 {lab=vddd}
C {lab_pin.sym} 680 -170 3 1 {name=l48 sig_type=std_logic lab=vddd}
N 680 -10 680 10 {lab=vss}
C {lab_pin.sym} 680 10 1 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -120 0 1 {name=l50 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 680 -40 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -80 0 1 {name=l52 sig_type=std_logic lab=decn}
T {first inverter: light load on regp} 460 -470 0 0 0.2 0.2 {}
T {decision driver: decode and latch} 620 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -440 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -380 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 -470 960 -490 {lab=vddd}
C {lab_pin.sym} 960 -490 3 1 {name=l53 sig_type=std_logic lab=vddd}
N 960 -410 960 -410 {lab=norp}
C {lab_wire.sym} 960 -410 0 0 {name=l54 sig_type=std_logic lab=norp}
N 960 -350 960 -340 {lab=outp}
N 960 -340 960 -330 {lab=outp}
N 960 -340 1060 -340 {lab=outp}
N 1060 -340 1060 -330 {lab=outp}
N 1060 -340 1120 -340 {lab=outp}
C {lab_pin.sym} 1120 -340 0 1 {name=l55 sig_type=std_logic lab=outp}
N 920 -440 900 -440 {lab=decn}
C {lab_pin.sym} 900 -440 0 0 {name=l56 sig_type=std_logic lab=decn}
N 920 -380 900 -380 {lab=outn}
C {lab_pin.sym} 900 -380 0 0 {name=l57 sig_type=std_logic lab=outn}
N 920 -300 900 -300 {lab=decn}
C {lab_pin.sym} 900 -300 0 0 {name=l58 sig_type=std_logic lab=decn}
N 1020 -300 1000 -300 {lab=outn}
C {lab_pin.sym} 1000 -300 0 0 {name=l59 sig_type=std_logic lab=outn}
N 960 -270 960 -250 {lab=vss}
C {lab_pin.sym} 960 -250 1 1 {name=l60 sig_type=std_logic lab=vss}
N 1060 -270 1060 -250 {lab=vss}
C {lab_pin.sym} 1060 -250 1 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -440 0 1 {name=l62 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 960 -380 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 960 -300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -300 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -140 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -80 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 -170 960 -190 {lab=vddd}
C {lab_pin.sym} 960 -190 3 1 {name=l66 sig_type=std_logic lab=vddd}
N 960 -110 960 -110 {lab=norn}
C {lab_wire.sym} 960 -110 0 0 {name=l67 sig_type=std_logic lab=norn}
N 960 -50 960 -40 {lab=outn}
N 960 -40 960 -30 {lab=outn}
N 960 -40 1060 -40 {lab=outn}
N 1060 -40 1060 -30 {lab=outn}
N 1060 -40 1120 -40 {lab=outn}
C {lab_pin.sym} 1120 -40 0 1 {name=l68 sig_type=std_logic lab=outn}
N 920 -140 900 -140 {lab=decp}
C {lab_pin.sym} 900 -140 0 0 {name=l69 sig_type=std_logic lab=decp}
N 920 -80 900 -80 {lab=outp}
C {lab_pin.sym} 900 -80 0 0 {name=l70 sig_type=std_logic lab=outp}
N 920 0 900 0 {lab=decp}
C {lab_pin.sym} 900 0 0 0 {name=l71 sig_type=std_logic lab=decp}
N 1020 0 1000 0 {lab=outp}
C {lab_pin.sym} 1000 0 0 0 {name=l72 sig_type=std_logic lab=outp}
N 960 30 960 50 {lab=vss}
C {lab_pin.sym} 960 50 1 1 {name=l73 sig_type=std_logic lab=vss}
N 1060 30 1060 50 {lab=vss}
C {lab_pin.sym} 1060 50 1 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -140 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 960 -80 0 1 {name=l76 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 960 0 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l78 sig_type=std_logic lab=vss}
T {NOR latch: holds through reset} 900 -520 0 0 0.2 0.2 {}
T {decp goes high when inp is below inn (the lower gate wins).
Both decisions and every internal node are low while clk is high.} -700 120 0 0 0.25 0.25 {}
T {The NOR latch keeps the last decision through the reset,
because the regenerating nodes both return to vss.} -700 210 0 0 0.25 0.25 {}
