v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bootstrap.sch
clock-bootstrapped switch gate drive
------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 30 0 0 {name=p2 lab=gate}
C {ipin.sym} -200 60 0 0 {name=p3 lab=ph}
C {ipin.sym} -200 90 0 0 {name=p4 lab=ph_b}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1_p sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l_C1_m sig_type=std_logic lab=bot}
T {boot cap 730 fF: under 10% sharing loss} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l_M1_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 0 0 0 {name=l_M1_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 30 0 1 {name=l_M1_d sig_type=std_logic lab=top}
C {lab_pin.sym} 280 0 0 1 {name=l_M1_b sig_type=std_logic lab=top}
T {recharge top plate while off} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_M2_s sig_type=std_logic lab=top}
C {lab_pin.sym} 500 0 0 0 {name=l_M2_g sig_type=std_logic lab=x}
C {lab_pin.sym} 540 30 0 1 {name=l_M2_d sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 0 0 1 {name=l_M2_b sig_type=std_logic lab=top}
T {top plate onto gate: 2 um keeps gate load low} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l_M3_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 0 0 0 {name=l_M3_g sig_type=std_logic lab=ph}
C {lab_pin.sym} 800 30 0 1 {name=l_M3_d sig_type=std_logic lab=x}
C {lab_pin.sym} 800 0 0 1 {name=l_M3_b sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_M4_d sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l_M4_g sig_type=std_logic lab=ph}
C {lab_pin.sym} 1060 30 0 1 {name=l_M4_s sig_type=std_logic lab=bot}
C {lab_pin.sym} 1060 0 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
T {start M2 from grounded bot} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l_M5_d sig_type=std_logic lab=x}
C {lab_pin.sym} -20 160 0 0 {name=l_M5_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 190 0 1 {name=l_M5_s sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 160 0 1 {name=l_M5_b sig_type=std_logic lab=vss}
T {keep M2 at vdda Vgs} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l_M6_d sig_type=std_logic lab=in}
C {lab_pin.sym} 240 160 0 0 {name=l_M6_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 190 0 1 {name=l_M6_s sig_type=std_logic lab=bot}
C {lab_pin.sym} 280 160 0 1 {name=l_M6_b sig_type=std_logic lab=vss}
T {bottom plate to input} 300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l_M7_d sig_type=std_logic lab=bot}
C {lab_pin.sym} 500 160 0 0 {name=l_M7_g sig_type=std_logic lab=release}
C {lab_pin.sym} 540 190 0 1 {name=l_M7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l_M7_b sig_type=std_logic lab=vss}
T {bottom plate to vss} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l_M10_d sig_type=std_logic lab=release}
C {lab_pin.sym} 760 160 0 0 {name=l_M10_g sig_type=std_logic lab=ph}
C {lab_pin.sym} 800 190 0 1 {name=l_M10_s sig_type=std_logic lab=slow}
C {lab_pin.sym} 800 160 0 1 {name=l_M10_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M12 l=2.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l_M12_d sig_type=std_logic lab=slow}
C {lab_pin.sym} 1020 160 0 0 {name=l_M12_g sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 190 0 1 {name=l_M12_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l_M12_b sig_type=std_logic lab=vss}
T {long L: holds bot until gate is up} 1080 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l_M11_s sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=l_M11_g sig_type=std_logic lab=ph}
C {lab_pin.sym} 20 350 0 1 {name=l_M11_d sig_type=std_logic lab=release}
C {lab_pin.sym} 20 320 0 1 {name=l_M11_b sig_type=std_logic lab=vdda}
T {slow: bot grounded after gate falls} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M8 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l_M8_d sig_type=std_logic lab=gate}
C {lab_pin.sym} 240 320 0 0 {name=l_M8_g sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 350 0 1 {name=l_M8_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 320 0 1 {name=l_M8_b sig_type=std_logic lab=vss}
T {protects M9 from in + vdda} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M9 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l_M9_d sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 320 0 0 {name=l_M9_g sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 540 350 0 1 {name=l_M9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l_M9_b sig_type=std_logic lab=vss}
T {gate low within 100 ps at ss} 560 260 0 0 0.2 0.2 {}
