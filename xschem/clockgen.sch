v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clockgen.sch
two-phase clock with early and latch phases
------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} -200 30 0 0 {name=p2 lab=ph1}
C {opin.sym} -200 60 0 0 {name=p3 lab=ph1_b}
C {opin.sym} -200 90 0 0 {name=p4 lab=ph1e}
C {opin.sym} -200 120 0 0 {name=p5 lab=ph1e_b}
C {opin.sym} -200 150 0 0 {name=p6 lab=ph2}
C {opin.sym} -200 180 0 0 {name=p7 lab=ph2_b}
C {opin.sym} -200 210 0 0 {name=p8 lab=ph2e}
C {opin.sym} -200 240 0 0 {name=p9 lab=ph2e_b}
C {opin.sym} -200 270 0 0 {name=p10 lab=lat1}
C {opin.sym} -200 300 0 0 {name=p11 lab=lat2}
C {opin.sym} -200 330 0 0 {name=p12 lab=clkd}
C {iopin.sym} -200 360 0 0 {name=p13 lab=vddd}
C {iopin.sym} -200 390 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
T {input buffer: light load on 50 ohm} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l_M2_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 0 0 0 {name=l_M2_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 30 0 1 {name=l_M2_d sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 0 0 1 {name=l_M2_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_M3_d sig_type=std_logic lab=clk_t}
C {lab_pin.sym} 500 0 0 0 {name=l_M3_g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 540 30 0 1 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l_M4_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 0 0 0 {name=l_M4_g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 800 30 0 1 {name=l_M4_d sig_type=std_logic lab=clk_t}
C {lab_pin.sym} 800 0 0 1 {name=l_M4_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_M5_d sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1020 0 0 0 {name=l_M5_g sig_type=std_logic lab=clk_t}
C {lab_pin.sym} 1060 30 0 1 {name=l_M5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l_M5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l_M6_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 0 0 0 {name=l_M6_g sig_type=std_logic lab=clk_t}
C {lab_pin.sym} 1320 30 0 1 {name=l_M6_d sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1320 0 0 1 {name=l_M6_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l_M7_d sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1540 0 0 0 {name=l_M7_g sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1580 30 0 1 {name=l_M7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l_M7_b sig_type=std_logic lab=vss}
T {clkd: 20 fF line} 1600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M8 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l_M8_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 0 0 0 {name=l_M8_g sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1840 30 0 1 {name=l_M8_d sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1840 0 0 1 {name=l_M8_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l_M9_d sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 160 0 0 {name=l_M9_g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 190 0 1 {name=l_M9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l_M9_b sig_type=std_logic lab=vss}
T {waits for ph2 low: wide PMOS for short gap} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l_M10_d sig_type=std_logic lab=a1}
C {lab_pin.sym} 240 160 0 0 {name=l_M10_g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 280 190 0 1 {name=l_M10_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l_M10_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M11 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l_M11_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 160 0 0 {name=l_M11_g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 540 190 0 1 {name=l_M11_d sig_type=std_logic lab=a1_s}
C {lab_pin.sym} 540 160 0 1 {name=l_M11_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=M12 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l_M12_s sig_type=std_logic lab=a1_s}
C {lab_pin.sym} 760 160 0 0 {name=l_M12_g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 800 190 0 1 {name=l_M12_d sig_type=std_logic lab=a1}
C {lab_pin.sym} 800 160 0 1 {name=l_M12_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l_M13_d sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 1020 160 0 0 {name=l_M13_g sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 190 0 1 {name=l_M13_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l_M13_b sig_type=std_logic lab=vss}
T {0.2 ns lead: long-L pair} 1080 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=M14 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l_M14_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 160 0 0 {name=l_M14_g sig_type=std_logic lab=a1}
C {lab_pin.sym} 1320 190 0 1 {name=l_M14_d sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 1320 160 0 1 {name=l_M14_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=M15 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l_M15_d sig_type=std_logic lab=a1_d}
C {lab_pin.sym} 1540 160 0 0 {name=l_M15_g sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 1580 190 0 1 {name=l_M15_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l_M15_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 160 0 0 {name=M16 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 130 0 1 {name=l_M16_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 160 0 0 {name=l_M16_g sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 1840 190 0 1 {name=l_M16_d sig_type=std_logic lab=a1_d}
C {lab_pin.sym} 1840 160 0 1 {name=l_M16_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M17 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l_M17_d sig_type=std_logic lab=l1_n}
C {lab_pin.sym} -20 320 0 0 {name=l_M17_g sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 350 0 1 {name=l_M17_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l_M17_b sig_type=std_logic lab=vss}
T {late phase: rises with core} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M18 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l_M18_d sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 240 320 0 0 {name=l_M18_g sig_type=std_logic lab=a1_d}
C {lab_pin.sym} 280 350 0 1 {name=l_M18_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l_M18_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M19 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l_M19_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 320 0 0 {name=l_M19_g sig_type=std_logic lab=a1_d}
C {lab_pin.sym} 540 350 0 1 {name=l_M19_d sig_type=std_logic lab=l1_n_s}
C {lab_pin.sym} 540 320 0 1 {name=l_M19_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M20 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l_M20_s sig_type=std_logic lab=l1_n_s}
C {lab_pin.sym} 760 320 0 0 {name=l_M20_g sig_type=std_logic lab=a1}
C {lab_pin.sym} 800 350 0 1 {name=l_M20_d sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 800 320 0 1 {name=l_M20_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M21 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l_M21_d sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 1020 320 0 0 {name=l_M21_g sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 350 0 1 {name=l_M21_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 1 {name=l_M21_b sig_type=std_logic lab=vss}
T {dummy NOR: matches late NOR delay} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=M22 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l_M22_d sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 1280 320 0 0 {name=l_M22_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 350 0 1 {name=l_M22_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 320 0 1 {name=l_M22_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=M23 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l_M23_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 320 0 0 {name=l_M23_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 350 0 1 {name=l_M23_d sig_type=std_logic lab=e1_n_s}
C {lab_pin.sym} 1580 320 0 1 {name=l_M23_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 320 0 0 {name=M24 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 1 {name=l_M24_s sig_type=std_logic lab=e1_n_s}
C {lab_pin.sym} 1800 320 0 0 {name=l_M24_g sig_type=std_logic lab=a1}
C {lab_pin.sym} 1840 350 0 1 {name=l_M24_d sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 1840 320 0 1 {name=l_M24_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M25 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l_M25_d sig_type=std_logic lab=ph1_b1}
C {lab_pin.sym} -20 480 0 0 {name=l_M25_g sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 20 510 0 1 {name=l_M25_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l_M25_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M26 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l_M26_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 480 0 0 {name=l_M26_g sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 280 510 0 1 {name=l_M26_d sig_type=std_logic lab=ph1_b1}
C {lab_pin.sym} 280 480 0 1 {name=l_M26_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M27 l=0.13u w=10.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l_M27_d sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 500 480 0 0 {name=l_M27_g sig_type=std_logic lab=ph1_b1}
C {lab_pin.sym} 540 510 0 1 {name=l_M27_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l_M27_b sig_type=std_logic lab=vss}
T {250 fF line: one stage ahead of ph} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=M28 l=0.13u w=20.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l_M28_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 480 0 0 {name=l_M28_g sig_type=std_logic lab=ph1_b1}
C {lab_pin.sym} 800 510 0 1 {name=l_M28_d sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 800 480 0 1 {name=l_M28_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l_M29_d sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 1020 480 0 0 {name=l_M29_g sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 1060 510 0 1 {name=l_M29_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 1 {name=l_M29_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=M30 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l_M30_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 480 0 0 {name=l_M30_g sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 1320 510 0 1 {name=l_M30_d sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 1320 480 0 1 {name=l_M30_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=M31 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l_M31_d sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 1540 480 0 0 {name=l_M31_g sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 1580 510 0 1 {name=l_M31_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l_M31_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 480 0 0 {name=M32 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 450 0 1 {name=l_M32_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 480 0 0 {name=l_M32_g sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 1840 510 0 1 {name=l_M32_d sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 1840 480 0 1 {name=l_M32_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M33 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l_M33_d sig_type=std_logic lab=ph1}
C {lab_pin.sym} -20 640 0 0 {name=l_M33_g sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 20 670 0 1 {name=l_M33_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l_M33_b sig_type=std_logic lab=vss}
T {250 fF line: 90 ps edges} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=M34 l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l_M34_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 640 0 0 {name=l_M34_g sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 280 670 0 1 {name=l_M34_d sig_type=std_logic lab=ph1}
C {lab_pin.sym} 280 640 0 1 {name=l_M34_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M35 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l_M35_d sig_type=std_logic lab=ph1e_b1}
C {lab_pin.sym} 500 640 0 0 {name=l_M35_g sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 540 670 0 1 {name=l_M35_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l_M35_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=M36 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l_M36_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 640 0 0 {name=l_M36_g sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 800 670 0 1 {name=l_M36_d sig_type=std_logic lab=ph1e_b1}
C {lab_pin.sym} 800 640 0 1 {name=l_M36_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M37 l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l_M37_d sig_type=std_logic lab=ph1e_b}
C {lab_pin.sym} 1020 640 0 0 {name=l_M37_g sig_type=std_logic lab=ph1e_b1}
C {lab_pin.sym} 1060 670 0 1 {name=l_M37_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l_M37_b sig_type=std_logic lab=vss}
T {150 fF line} 1080 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 0 {name=M38 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l_M38_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 640 0 0 {name=l_M38_g sig_type=std_logic lab=ph1e_b1}
C {lab_pin.sym} 1320 670 0 1 {name=l_M38_d sig_type=std_logic lab=ph1e_b}
C {lab_pin.sym} 1320 640 0 1 {name=l_M38_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=M39 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l_M39_d sig_type=std_logic lab=ph1e_1}
C {lab_pin.sym} 1540 640 0 0 {name=l_M39_g sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 1580 670 0 1 {name=l_M39_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l_M39_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 640 0 0 {name=M40 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 610 0 1 {name=l_M40_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 640 0 0 {name=l_M40_g sig_type=std_logic lab=e1_n}
C {lab_pin.sym} 1840 670 0 1 {name=l_M40_d sig_type=std_logic lab=ph1e_1}
C {lab_pin.sym} 1840 640 0 1 {name=l_M40_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M41 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_M41_d sig_type=std_logic lab=ph1e_2}
C {lab_pin.sym} -20 800 0 0 {name=l_M41_g sig_type=std_logic lab=ph1e_1}
C {lab_pin.sym} 20 830 0 1 {name=l_M41_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l_M41_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=M42 l=0.13u w=5.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l_M42_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 800 0 0 {name=l_M42_g sig_type=std_logic lab=ph1e_1}
C {lab_pin.sym} 280 830 0 1 {name=l_M42_d sig_type=std_logic lab=ph1e_2}
C {lab_pin.sym} 280 800 0 1 {name=l_M42_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M43 l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l_M43_d sig_type=std_logic lab=ph1e}
C {lab_pin.sym} 500 800 0 0 {name=l_M43_g sig_type=std_logic lab=ph1e_2}
C {lab_pin.sym} 540 830 0 1 {name=l_M43_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l_M43_b sig_type=std_logic lab=vss}
T {150 fF line: matches ph delay} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=M44 l=0.13u w=15.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l_M44_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 800 0 0 {name=l_M44_g sig_type=std_logic lab=ph1e_2}
C {lab_pin.sym} 800 830 0 1 {name=l_M44_d sig_type=std_logic lab=ph1e}
C {lab_pin.sym} 800 800 0 1 {name=l_M44_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l_M45_d sig_type=std_logic lab=lat2_t}
C {lab_pin.sym} 1020 800 0 0 {name=l_M45_g sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 1060 830 0 1 {name=l_M45_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l_M45_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M46 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l_M46_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 800 0 0 {name=l_M46_g sig_type=std_logic lab=l1_n}
C {lab_pin.sym} 1320 830 0 1 {name=l_M46_d sig_type=std_logic lab=lat2_t}
C {lab_pin.sym} 1320 800 0 1 {name=l_M46_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M47 l=0.45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l_M47_d sig_type=std_logic lab=lat2_c1}
C {lab_pin.sym} 1540 800 0 0 {name=l_M47_g sig_type=std_logic lab=lat2_t}
C {lab_pin.sym} 1580 830 0 1 {name=l_M47_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l_M47_b sig_type=std_logic lab=vss}
T {0.3 ns latch delay: long-L pair} 1600 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=M48 l=0.45u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l_M48_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 800 0 0 {name=l_M48_g sig_type=std_logic lab=lat2_t}
C {lab_pin.sym} 1840 830 0 1 {name=l_M48_d sig_type=std_logic lab=lat2_c1}
C {lab_pin.sym} 1840 800 0 1 {name=l_M48_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M49 l=0.45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l_M49_d sig_type=std_logic lab=lat2_d}
C {lab_pin.sym} -20 960 0 0 {name=l_M49_g sig_type=std_logic lab=lat2_c1}
C {lab_pin.sym} 20 990 0 1 {name=l_M49_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l_M49_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=M50 l=0.45u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l_M50_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 960 0 0 {name=l_M50_g sig_type=std_logic lab=lat2_c1}
C {lab_pin.sym} 280 990 0 1 {name=l_M50_d sig_type=std_logic lab=lat2_d}
C {lab_pin.sym} 280 960 0 1 {name=l_M50_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M51 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l_M51_d sig_type=std_logic lab=lat2_n}
C {lab_pin.sym} 500 960 0 0 {name=l_M51_g sig_type=std_logic lab=lat2_t}
C {lab_pin.sym} 540 990 0 1 {name=l_M51_s sig_type=std_logic lab=lat2_n_s}
C {lab_pin.sym} 540 960 0 1 {name=l_M51_b sig_type=std_logic lab=vss}
T {low once both high} 560 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=M52 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l_M52_d sig_type=std_logic lab=lat2_n_s}
C {lab_pin.sym} 760 960 0 0 {name=l_M52_g sig_type=std_logic lab=lat2_d}
C {lab_pin.sym} 800 990 0 1 {name=l_M52_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 960 0 1 {name=l_M52_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=M53 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l_M53_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1020 960 0 0 {name=l_M53_g sig_type=std_logic lab=lat2_t}
C {lab_pin.sym} 1060 990 0 1 {name=l_M53_d sig_type=std_logic lab=lat2_n}
C {lab_pin.sym} 1060 960 0 1 {name=l_M53_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 960 0 0 {name=M54 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l_M54_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 960 0 0 {name=l_M54_g sig_type=std_logic lab=lat2_d}
C {lab_pin.sym} 1320 990 0 1 {name=l_M54_d sig_type=std_logic lab=lat2_n}
C {lab_pin.sym} 1320 960 0 1 {name=l_M54_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=M55 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l_M55_d sig_type=std_logic lab=lat2_b}
C {lab_pin.sym} 1540 960 0 0 {name=l_M55_g sig_type=std_logic lab=lat2_n}
C {lab_pin.sym} 1580 990 0 1 {name=l_M55_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l_M55_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 960 0 0 {name=M56 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 930 0 1 {name=l_M56_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 960 0 0 {name=l_M56_g sig_type=std_logic lab=lat2_n}
C {lab_pin.sym} 1840 990 0 1 {name=l_M56_d sig_type=std_logic lab=lat2_b}
C {lab_pin.sym} 1840 960 0 1 {name=l_M56_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M57 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l_M57_d sig_type=std_logic lab=lat2}
C {lab_pin.sym} -20 1120 0 0 {name=l_M57_g sig_type=std_logic lab=lat2_b}
C {lab_pin.sym} 20 1150 0 1 {name=l_M57_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l_M57_b sig_type=std_logic lab=vss}
T {60 fF line} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=M58 l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l_M58_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 1120 0 0 {name=l_M58_g sig_type=std_logic lab=lat2_b}
C {lab_pin.sym} 280 1150 0 1 {name=l_M58_d sig_type=std_logic lab=lat2}
C {lab_pin.sym} 280 1120 0 1 {name=l_M58_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M59 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l_M59_d sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 1120 0 0 {name=l_M59_g sig_type=std_logic lab=clk_t}
C {lab_pin.sym} 540 1150 0 1 {name=l_M59_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l_M59_b sig_type=std_logic lab=vss}
T {waits for ph1 low: wide PMOS for short gap} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=M60 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l_M60_d sig_type=std_logic lab=a2}
C {lab_pin.sym} 760 1120 0 0 {name=l_M60_g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 800 1150 0 1 {name=l_M60_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1120 0 1 {name=l_M60_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=M61 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l_M61_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1020 1120 0 0 {name=l_M61_g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 1150 0 1 {name=l_M61_d sig_type=std_logic lab=a2_s}
C {lab_pin.sym} 1060 1120 0 1 {name=l_M61_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1120 0 0 {name=M62 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l_M62_s sig_type=std_logic lab=a2_s}
C {lab_pin.sym} 1280 1120 0 0 {name=l_M62_g sig_type=std_logic lab=clk_t}
C {lab_pin.sym} 1320 1150 0 1 {name=l_M62_d sig_type=std_logic lab=a2}
C {lab_pin.sym} 1320 1120 0 1 {name=l_M62_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=M63 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l_M63_d sig_type=std_logic lab=a2_c1}
C {lab_pin.sym} 1540 1120 0 0 {name=l_M63_g sig_type=std_logic lab=a2}
C {lab_pin.sym} 1580 1150 0 1 {name=l_M63_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l_M63_b sig_type=std_logic lab=vss}
T {0.2 ns lead: long-L pair} 1600 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1120 0 0 {name=M64 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1090 0 1 {name=l_M64_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 1120 0 0 {name=l_M64_g sig_type=std_logic lab=a2}
C {lab_pin.sym} 1840 1150 0 1 {name=l_M64_d sig_type=std_logic lab=a2_c1}
C {lab_pin.sym} 1840 1120 0 1 {name=l_M64_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M65 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l_M65_d sig_type=std_logic lab=a2_d}
C {lab_pin.sym} -20 1280 0 0 {name=l_M65_g sig_type=std_logic lab=a2_c1}
C {lab_pin.sym} 20 1310 0 1 {name=l_M65_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l_M65_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1280 0 0 {name=M66 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 1 {name=l_M66_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 1280 0 0 {name=l_M66_g sig_type=std_logic lab=a2_c1}
C {lab_pin.sym} 280 1310 0 1 {name=l_M66_d sig_type=std_logic lab=a2_d}
C {lab_pin.sym} 280 1280 0 1 {name=l_M66_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=M67 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l_M67_d sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 500 1280 0 0 {name=l_M67_g sig_type=std_logic lab=a2}
C {lab_pin.sym} 540 1310 0 1 {name=l_M67_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l_M67_b sig_type=std_logic lab=vss}
T {late phase: rises with core} 560 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1280 0 0 {name=M68 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1250 0 1 {name=l_M68_d sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 760 1280 0 0 {name=l_M68_g sig_type=std_logic lab=a2_d}
C {lab_pin.sym} 800 1310 0 1 {name=l_M68_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1280 0 1 {name=l_M68_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=M69 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l_M69_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1020 1280 0 0 {name=l_M69_g sig_type=std_logic lab=a2_d}
C {lab_pin.sym} 1060 1310 0 1 {name=l_M69_d sig_type=std_logic lab=l2_n_s}
C {lab_pin.sym} 1060 1280 0 1 {name=l_M69_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1280 0 0 {name=M70 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l_M70_s sig_type=std_logic lab=l2_n_s}
C {lab_pin.sym} 1280 1280 0 0 {name=l_M70_g sig_type=std_logic lab=a2}
C {lab_pin.sym} 1320 1310 0 1 {name=l_M70_d sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 1320 1280 0 1 {name=l_M70_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1280 0 0 {name=M71 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 1 {name=l_M71_d sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 1540 1280 0 0 {name=l_M71_g sig_type=std_logic lab=a2}
C {lab_pin.sym} 1580 1310 0 1 {name=l_M71_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1280 0 1 {name=l_M71_b sig_type=std_logic lab=vss}
T {dummy NOR: matches late NOR delay} 1600 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1280 0 0 {name=M72 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1250 0 1 {name=l_M72_d sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 1800 1280 0 0 {name=l_M72_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1310 0 1 {name=l_M72_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1280 0 1 {name=l_M72_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M73 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l_M73_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1440 0 0 {name=l_M73_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1470 0 1 {name=l_M73_d sig_type=std_logic lab=e2_n_s}
C {lab_pin.sym} 20 1440 0 1 {name=l_M73_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=M74 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l_M74_s sig_type=std_logic lab=e2_n_s}
C {lab_pin.sym} 240 1440 0 0 {name=l_M74_g sig_type=std_logic lab=a2}
C {lab_pin.sym} 280 1470 0 1 {name=l_M74_d sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 280 1440 0 1 {name=l_M74_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=M75 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l_M75_d sig_type=std_logic lab=ph2_b1}
C {lab_pin.sym} 500 1440 0 0 {name=l_M75_g sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 540 1470 0 1 {name=l_M75_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l_M75_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=M76 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l_M76_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 1440 0 0 {name=l_M76_g sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 800 1470 0 1 {name=l_M76_d sig_type=std_logic lab=ph2_b1}
C {lab_pin.sym} 800 1440 0 1 {name=l_M76_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=M77 l=0.13u w=10.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l_M77_d sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1020 1440 0 0 {name=l_M77_g sig_type=std_logic lab=ph2_b1}
C {lab_pin.sym} 1060 1470 0 1 {name=l_M77_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l_M77_b sig_type=std_logic lab=vss}
T {250 fF line: one stage ahead of ph} 1080 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1440 0 0 {name=M78 l=0.13u w=20.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 1 {name=l_M78_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 1440 0 0 {name=l_M78_g sig_type=std_logic lab=ph2_b1}
C {lab_pin.sym} 1320 1470 0 1 {name=l_M78_d sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1320 1440 0 1 {name=l_M78_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=M79 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l_M79_d sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 1540 1440 0 0 {name=l_M79_g sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 1580 1470 0 1 {name=l_M79_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 1 {name=l_M79_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1440 0 0 {name=M80 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 1 {name=l_M80_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 1440 0 0 {name=l_M80_g sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 1840 1470 0 1 {name=l_M80_d sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 1840 1440 0 1 {name=l_M80_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M81 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l_M81_d sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} -20 1600 0 0 {name=l_M81_g sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 20 1630 0 1 {name=l_M81_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l_M81_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=M82 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l_M82_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 1600 0 0 {name=l_M82_g sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 280 1630 0 1 {name=l_M82_d sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 280 1600 0 1 {name=l_M82_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M83 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l_M83_d sig_type=std_logic lab=ph2}
C {lab_pin.sym} 500 1600 0 0 {name=l_M83_g sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 540 1630 0 1 {name=l_M83_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l_M83_b sig_type=std_logic lab=vss}
T {250 fF line: 90 ps edges} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=M84 l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l_M84_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 1600 0 0 {name=l_M84_g sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 800 1630 0 1 {name=l_M84_d sig_type=std_logic lab=ph2}
C {lab_pin.sym} 800 1600 0 1 {name=l_M84_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M85 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l_M85_d sig_type=std_logic lab=ph2e_b1}
C {lab_pin.sym} 1020 1600 0 0 {name=l_M85_g sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 1060 1630 0 1 {name=l_M85_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1600 0 1 {name=l_M85_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=M86 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l_M86_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 1600 0 0 {name=l_M86_g sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 1320 1630 0 1 {name=l_M86_d sig_type=std_logic lab=ph2e_b1}
C {lab_pin.sym} 1320 1600 0 1 {name=l_M86_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=M87 l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l_M87_d sig_type=std_logic lab=ph2e_b}
C {lab_pin.sym} 1540 1600 0 0 {name=l_M87_g sig_type=std_logic lab=ph2e_b1}
C {lab_pin.sym} 1580 1630 0 1 {name=l_M87_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1600 0 1 {name=l_M87_b sig_type=std_logic lab=vss}
T {150 fF line} 1600 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1600 0 0 {name=M88 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l_M88_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 1600 0 0 {name=l_M88_g sig_type=std_logic lab=ph2e_b1}
C {lab_pin.sym} 1840 1630 0 1 {name=l_M88_d sig_type=std_logic lab=ph2e_b}
C {lab_pin.sym} 1840 1600 0 1 {name=l_M88_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M89 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l_M89_d sig_type=std_logic lab=ph2e_1}
C {lab_pin.sym} -20 1760 0 0 {name=l_M89_g sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 20 1790 0 1 {name=l_M89_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l_M89_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=M90 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l_M90_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 1760 0 0 {name=l_M90_g sig_type=std_logic lab=e2_n}
C {lab_pin.sym} 280 1790 0 1 {name=l_M90_d sig_type=std_logic lab=ph2e_1}
C {lab_pin.sym} 280 1760 0 1 {name=l_M90_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M91 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l_M91_d sig_type=std_logic lab=ph2e_2}
C {lab_pin.sym} 500 1760 0 0 {name=l_M91_g sig_type=std_logic lab=ph2e_1}
C {lab_pin.sym} 540 1790 0 1 {name=l_M91_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1760 0 1 {name=l_M91_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=M92 l=0.13u w=5.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l_M92_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 1760 0 0 {name=l_M92_g sig_type=std_logic lab=ph2e_1}
C {lab_pin.sym} 800 1790 0 1 {name=l_M92_d sig_type=std_logic lab=ph2e_2}
C {lab_pin.sym} 800 1760 0 1 {name=l_M92_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=M93 l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l_M93_d sig_type=std_logic lab=ph2e}
C {lab_pin.sym} 1020 1760 0 0 {name=l_M93_g sig_type=std_logic lab=ph2e_2}
C {lab_pin.sym} 1060 1790 0 1 {name=l_M93_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1760 0 1 {name=l_M93_b sig_type=std_logic lab=vss}
T {150 fF line: matches ph delay} 1080 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M94 l=0.13u w=15.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l_M94_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 1760 0 0 {name=l_M94_g sig_type=std_logic lab=ph2e_2}
C {lab_pin.sym} 1320 1790 0 1 {name=l_M94_d sig_type=std_logic lab=ph2e}
C {lab_pin.sym} 1320 1760 0 1 {name=l_M94_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=M95 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l_M95_d sig_type=std_logic lab=lat1_t}
C {lab_pin.sym} 1540 1760 0 0 {name=l_M95_g sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 1580 1790 0 1 {name=l_M95_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1760 0 1 {name=l_M95_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1760 0 0 {name=M96 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 1 {name=l_M96_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 1760 0 0 {name=l_M96_g sig_type=std_logic lab=l2_n}
C {lab_pin.sym} 1840 1790 0 1 {name=l_M96_d sig_type=std_logic lab=lat1_t}
C {lab_pin.sym} 1840 1760 0 1 {name=l_M96_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M97 l=0.45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l_M97_d sig_type=std_logic lab=lat1_c1}
C {lab_pin.sym} -20 1920 0 0 {name=l_M97_g sig_type=std_logic lab=lat1_t}
C {lab_pin.sym} 20 1950 0 1 {name=l_M97_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l_M97_b sig_type=std_logic lab=vss}
T {0.3 ns latch delay: long-L pair} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1920 0 0 {name=M98 l=0.45u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1890 0 1 {name=l_M98_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 1920 0 0 {name=l_M98_g sig_type=std_logic lab=lat1_t}
C {lab_pin.sym} 280 1950 0 1 {name=l_M98_d sig_type=std_logic lab=lat1_c1}
C {lab_pin.sym} 280 1920 0 1 {name=l_M98_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=M99 l=0.45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l_M99_d sig_type=std_logic lab=lat1_d}
C {lab_pin.sym} 500 1920 0 0 {name=l_M99_g sig_type=std_logic lab=lat1_c1}
C {lab_pin.sym} 540 1950 0 1 {name=l_M99_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1920 0 1 {name=l_M99_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1920 0 0 {name=M100 l=0.45u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1890 0 1 {name=l_M100_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 1920 0 0 {name=l_M100_g sig_type=std_logic lab=lat1_c1}
C {lab_pin.sym} 800 1950 0 1 {name=l_M100_d sig_type=std_logic lab=lat1_d}
C {lab_pin.sym} 800 1920 0 1 {name=l_M100_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1920 0 0 {name=M101 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l_M101_d sig_type=std_logic lab=lat1_n}
C {lab_pin.sym} 1020 1920 0 0 {name=l_M101_g sig_type=std_logic lab=lat1_t}
C {lab_pin.sym} 1060 1950 0 1 {name=l_M101_s sig_type=std_logic lab=lat1_n_s}
C {lab_pin.sym} 1060 1920 0 1 {name=l_M101_b sig_type=std_logic lab=vss}
T {low once both high} 1080 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1920 0 0 {name=M102 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1890 0 1 {name=l_M102_d sig_type=std_logic lab=lat1_n_s}
C {lab_pin.sym} 1280 1920 0 0 {name=l_M102_g sig_type=std_logic lab=lat1_d}
C {lab_pin.sym} 1320 1950 0 1 {name=l_M102_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1920 0 1 {name=l_M102_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1920 0 0 {name=M103 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 1 {name=l_M103_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 1920 0 0 {name=l_M103_g sig_type=std_logic lab=lat1_t}
C {lab_pin.sym} 1580 1950 0 1 {name=l_M103_d sig_type=std_logic lab=lat1_n}
C {lab_pin.sym} 1580 1920 0 1 {name=l_M103_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1920 0 0 {name=M104 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1890 0 1 {name=l_M104_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1800 1920 0 0 {name=l_M104_g sig_type=std_logic lab=lat1_d}
C {lab_pin.sym} 1840 1950 0 1 {name=l_M104_d sig_type=std_logic lab=lat1_n}
C {lab_pin.sym} 1840 1920 0 1 {name=l_M104_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M105 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l_M105_d sig_type=std_logic lab=lat1_b}
C {lab_pin.sym} -20 2080 0 0 {name=l_M105_g sig_type=std_logic lab=lat1_n}
C {lab_pin.sym} 20 2110 0 1 {name=l_M105_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l_M105_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2080 0 0 {name=M106 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 1 {name=l_M106_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 2080 0 0 {name=l_M106_g sig_type=std_logic lab=lat1_n}
C {lab_pin.sym} 280 2110 0 1 {name=l_M106_d sig_type=std_logic lab=lat1_b}
C {lab_pin.sym} 280 2080 0 1 {name=l_M106_b sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=M107 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l_M107_d sig_type=std_logic lab=lat1}
C {lab_pin.sym} 500 2080 0 0 {name=l_M107_g sig_type=std_logic lab=lat1_b}
C {lab_pin.sym} 540 2110 0 1 {name=l_M107_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2080 0 1 {name=l_M107_b sig_type=std_logic lab=vss}
T {60 fF line} 560 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2080 0 0 {name=M108 l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l_M108_s sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 2080 0 0 {name=l_M108_g sig_type=std_logic lab=lat1_b}
C {lab_pin.sym} 800 2110 0 1 {name=l_M108_d sig_type=std_logic lab=lat1}
C {lab_pin.sym} 800 2080 0 1 {name=l_M108_b sig_type=std_logic lab=vddd}
T {wire estimates: phase lines across six stages} 0 2340 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2370 0 1 {name=l_Cw1_p sig_type=std_logic lab=ph1}
C {lab_pin.sym} 0 2430 0 1 {name=l_Cw1_m sig_type=std_logic lab=vss}
C {capa.sym} 120 2400 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 120 2370 0 1 {name=l_Cw2_p sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 120 2430 0 1 {name=l_Cw2_m sig_type=std_logic lab=vss}
C {capa.sym} 240 2400 0 0 {name=Cw3 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 2370 0 1 {name=l_Cw3_p sig_type=std_logic lab=ph2}
C {lab_pin.sym} 240 2430 0 1 {name=l_Cw3_m sig_type=std_logic lab=vss}
C {capa.sym} 360 2400 0 0 {name=Cw4 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 2370 0 1 {name=l_Cw4_p sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 360 2430 0 1 {name=l_Cw4_m sig_type=std_logic lab=vss}
C {capa.sym} 480 2400 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 2370 0 1 {name=l_Cw5_p sig_type=std_logic lab=ph1e}
C {lab_pin.sym} 480 2430 0 1 {name=l_Cw5_m sig_type=std_logic lab=vss}
C {capa.sym} 600 2400 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 2370 0 1 {name=l_Cw6_p sig_type=std_logic lab=ph2e}
C {lab_pin.sym} 600 2430 0 1 {name=l_Cw6_m sig_type=std_logic lab=vss}
C {capa.sym} 720 2400 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 2370 0 1 {name=l_Cw7_p sig_type=std_logic lab=lat1}
C {lab_pin.sym} 720 2430 0 1 {name=l_Cw7_m sig_type=std_logic lab=vss}
C {capa.sym} 840 2400 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 2370 0 1 {name=l_Cw8_p sig_type=std_logic lab=lat2}
C {lab_pin.sym} 840 2430 0 1 {name=l_Cw8_m sig_type=std_logic lab=vss}
