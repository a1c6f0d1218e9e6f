v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_driver.sch : search-line driver} -420 -520 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -480 0 0 0.4 0.4 {}
T {ports} -420 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=key}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=se_i}
C {opin.sym} -400 -280 0 0 {name=p3 lab=sl}
C {opin.sym} -400 -240 0 0 {name=p4 lab=slb}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
T {key_b inverter} 0 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=key_b}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=key}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vdd}
T {static, key settles before se_i} 190 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -190 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=key_b}
C {lab_pin.sym} -20 -190 0 0 {name=l6 lab=key}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=vss}
T {static, key settles before se_i} 190 -200 0 0 0.2 0.2 {}
T {sl_b NAND2} 760 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -350 0 0 {name=MP2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -320 0 1 {name=l9 lab=sl_b}
C {lab_pin.sym} 740 -350 0 0 {name=l10 lab=se_i}
C {lab_pin.sym} 780 -380 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 780 -350 0 1 {name=l12 lab=vdd}
T {restores the idle level, keeps se_i light} 950 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -190 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 1 {name=l13 lab=sl_b}
C {lab_pin.sym} 740 -190 0 0 {name=l14 lab=key}
C {lab_pin.sym} 780 -220 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 -190 0 1 {name=l16 lab=vdd}
T {static input, restores the idle level} 950 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -30 0 0 {name=MN2 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 1 {name=l17 lab=sl_b}
C {lab_pin.sym} 740 -30 0 0 {name=l18 lab=se_i}
C {lab_pin.sym} 780 0 0 1 {name=l19 lab=sl_b_n1}
C {lab_pin.sym} 780 -30 0 1 {name=l20 lab=vss}
T {start edge, held down by the se_i load limit} 950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 130 0 0 {name=MN3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 1 {name=l21 lab=sl_b_n1}
C {lab_pin.sym} 740 130 0 0 {name=l22 lab=key}
C {lab_pin.sym} 780 160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 130 0 1 {name=l24 lab=vss}
T {wider, its node settles before se_i} 950 120 0 0 0.2 0.2 {}
T {sl inverter} 1520 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -350 0 0 {name=MP4 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -320 0 1 {name=l25 lab=sl}
C {lab_pin.sym} 1500 -350 0 0 {name=l26 lab=sl_b}
C {lab_pin.sym} 1540 -380 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1540 -350 0 1 {name=l28 lab=vdd}
T {start edge into 25 fF within 0.25 ns} 1710 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -190 0 0 {name=MN4 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -220 0 1 {name=l29 lab=sl}
C {lab_pin.sym} 1500 -190 0 0 {name=l30 lab=sl_b}
C {lab_pin.sym} 1540 -160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1540 -190 0 1 {name=l32 lab=vss}
T {closing edge only, has slack} 1710 -200 0 0 0.2 0.2 {}
T {slb_b NAND2} 2280 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -350 0 0 {name=MP5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -320 0 1 {name=l33 lab=slb_b}
C {lab_pin.sym} 2260 -350 0 0 {name=l34 lab=se_i}
C {lab_pin.sym} 2300 -380 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2300 -350 0 1 {name=l36 lab=vdd}
T {restores the idle level, keeps se_i light} 2470 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -190 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -160 0 1 {name=l37 lab=slb_b}
C {lab_pin.sym} 2260 -190 0 0 {name=l38 lab=key_b}
C {lab_pin.sym} 2300 -220 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2300 -190 0 1 {name=l40 lab=vdd}
T {static input, restores the idle level} 2470 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -30 0 0 {name=MN5 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -60 0 1 {name=l41 lab=slb_b}
C {lab_pin.sym} 2260 -30 0 0 {name=l42 lab=se_i}
C {lab_pin.sym} 2300 0 0 1 {name=l43 lab=slb_b_n1}
C {lab_pin.sym} 2300 -30 0 1 {name=l44 lab=vss}
T {start edge, held down by the se_i load limit} 2470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 130 0 0 {name=MN6 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 100 0 1 {name=l45 lab=slb_b_n1}
C {lab_pin.sym} 2260 130 0 0 {name=l46 lab=key_b}
C {lab_pin.sym} 2300 160 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2300 130 0 1 {name=l48 lab=vss}
T {wider, its node settles before se_i} 2470 120 0 0 0.2 0.2 {}
T {slb inverter} 3040 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -350 0 0 {name=MP7 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -320 0 1 {name=l49 lab=slb}
C {lab_pin.sym} 3020 -350 0 0 {name=l50 lab=slb_b}
C {lab_pin.sym} 3060 -380 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3060 -350 0 1 {name=l52 lab=vdd}
T {start edge into 25 fF within 0.25 ns} 3230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -190 0 0 {name=MN7 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -220 0 1 {name=l53 lab=slb}
C {lab_pin.sym} 3020 -190 0 0 {name=l54 lab=slb_b}
C {lab_pin.sym} 3060 -160 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3060 -190 0 1 {name=l56 lab=vss}
T {closing edge only, has slack} 3230 -200 0 0 0.2 0.2 {}
