v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bl_driver.sch : bit-line driver} -420 -520 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -480 0 0 0.4 0.4 {}
T {ports} -420 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=wd}
C {opin.sym} -400 -320 0 0 {name=p2 lab=bl}
C {opin.sym} -400 -280 0 0 {name=p3 lab=blb}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
T {wd_b inverter} 0 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MP1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=wd_b}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=wd}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vdd}
T {light load on wd} 190 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -190 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=wd_b}
C {lab_pin.sym} -20 -190 0 0 {name=l6 lab=wd}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=vss}
T {light load on wd} 190 -200 0 0 0.2 0.2 {}
T {wd_buf inverter} 760 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -350 0 0 {name=MP2 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -320 0 1 {name=l9 lab=wd_buf}
C {lab_pin.sym} 740 -350 0 0 {name=l10 lab=wd_b}
C {lab_pin.sym} 780 -380 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 780 -350 0 1 {name=l12 lab=vdd}
T {drives the blb driver} 950 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -190 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -220 0 1 {name=l13 lab=wd_buf}
C {lab_pin.sym} 740 -190 0 0 {name=l14 lab=wd_b}
C {lab_pin.sym} 780 -160 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 -190 0 1 {name=l16 lab=vss}
T {drives the blb driver} 950 -200 0 0 0.2 0.2 {}
T {bl inverter} 1520 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -350 0 0 {name=MP3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -320 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 1500 -350 0 0 {name=l18 lab=wd_b}
C {lab_pin.sym} 1540 -380 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1540 -350 0 1 {name=l20 lab=vdd}
T {15 fF line, static} 1710 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -190 0 0 {name=MN3 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -220 0 1 {name=l21 lab=bl}
C {lab_pin.sym} 1500 -190 0 0 {name=l22 lab=wd_b}
C {lab_pin.sym} 1540 -160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1540 -190 0 1 {name=l24 lab=vss}
T {holds bl low against the cell} 1710 -200 0 0 0.2 0.2 {}
T {blb inverter} 2280 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -350 0 0 {name=MP4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -320 0 1 {name=l25 lab=blb}
C {lab_pin.sym} 2260 -350 0 0 {name=l26 lab=wd_buf}
C {lab_pin.sym} 2300 -380 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2300 -350 0 1 {name=l28 lab=vdd}
T {15 fF line, static} 2470 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -190 0 0 {name=MN4 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -220 0 1 {name=l29 lab=blb}
C {lab_pin.sym} 2260 -190 0 0 {name=l30 lab=wd_buf}
C {lab_pin.sym} 2300 -160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2300 -190 0 1 {name=l32 lab=vss}
T {holds blb low against the cell} 2470 -200 0 0 0.2 0.2 {}
