v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laen_buffer.sch : replica fire to cut and latch enable} -420 -720 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -680 0 0 0.4 0.4 {}
T {ports} -420 -640 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=fire_rep}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=se_i}
C {opin.sym} -400 -520 0 0 {name=p3 lab=repf_b}
C {opin.sym} -400 -480 0 0 {name=p4 lab=laen}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {cut path, three inverters to repf_b} 0 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MR1N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=fire_rep}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=fire_b}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {low threshold, light load on fire} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l5 lab=fire_rep}
C {lab_pin.sym} 620 -570 0 0 {name=l6 lab=fire_b}
C {lab_pin.sym} 620 -630 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l8 lab=vdd}
T {restore edge only} 660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MR2P l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l9 lab=fire_b}
C {lab_pin.sym} 1220 -570 0 0 {name=l10 lab=fire_buf}
C {lab_pin.sym} 1220 -630 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 -600 0 0 {name=l12 lab=vdd}
T {cut edge} 1260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MR2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l13 lab=fire_b}
C {lab_pin.sym} 1820 -630 0 0 {name=l14 lab=fire_buf}
C {lab_pin.sym} 1820 -570 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 -600 0 0 {name=l16 lab=vss}
T {restore edge only} 1860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MR3N l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l17 lab=fire_buf}
C {lab_pin.sym} 2420 -630 0 0 {name=l18 lab=repf_b}
C {lab_pin.sym} 2420 -570 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2420 -600 0 0 {name=l20 lab=vss}
T {cuts 17 rows, 35 fF} 2460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MR3P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -600 0 0 {name=l21 lab=fire_buf}
C {lab_pin.sym} 3020 -570 0 0 {name=l22 lab=repf_b}
C {lab_pin.sym} 3020 -630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 3020 -600 0 0 {name=l24 lab=vdd}
T {rises after en has fallen} 3060 -620 0 0 0.2 0.2 {}
T {latch enable, NAND2 and driver} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MLN1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l25 lab=fire_rep}
C {lab_pin.sym} 20 -330 0 0 {name=l26 lab=laen_b}
C {lab_pin.sym} 20 -270 0 0 {name=l27 lab=stack}
C {lab_pin.sym} 20 -300 0 0 {name=l28 lab=vss}
T {top of stack, late input} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MLN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=se_i}
C {lab_pin.sym} 620 -330 0 0 {name=l30 lab=stack}
C {lab_pin.sym} 620 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=vss}
T {se_i already high, wide} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MLP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l33 lab=fire_rep}
C {lab_pin.sym} 1220 -270 0 0 {name=l34 lab=laen_b}
C {lab_pin.sym} 1220 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 lab=vdd}
T {fire falls late, small} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MLP2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l37 lab=se_i}
C {lab_pin.sym} 1820 -270 0 0 {name=l38 lab=laen_b}
C {lab_pin.sym} 1820 -330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 -300 0 0 {name=l40 lab=vdd}
T {closing edge from se_i} 1860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MLDP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l41 lab=laen_b}
C {lab_pin.sym} 2420 -270 0 0 {name=l42 lab=laen}
C {lab_pin.sym} 2420 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 -300 0 0 {name=l44 lab=vdd}
T {opens 16 latches, 40 fF} 2460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MLDN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l45 lab=laen_b}
C {lab_pin.sym} 3020 -330 0 0 {name=l46 lab=laen}
C {lab_pin.sym} 3020 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3020 -300 0 0 {name=l48 lab=vss}
T {closes the latches first} 3060 -320 0 0 0.2 0.2 {}
