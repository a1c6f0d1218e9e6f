v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {search_ctrl.sch : search select, enable timing and code drivers} -420 -720 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -680 0 0 0.4 0.4 {}
T {ports} -420 -640 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=se}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=we}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=cal_se}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=cal_done}
C {opin.sym} -400 -440 0 0 {name=p5 lab=se_i}
C {opin.sym} -400 -400 0 0 {name=p6 lab=dsl}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=dsl_far}
C {opin.sym} -400 -320 0 0 {name=p8 lab=en}
C {opin.sym} -400 -280 0 0 {name=p9 lab=en_b}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=code2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=code1}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=code0}
C {opin.sym} -400 -120 0 0 {name=p13 lab=code_b2}
C {opin.sym} -400 -80 0 0 {name=p14 lab=code_b1}
C {opin.sym} -400 -40 0 0 {name=p15 lab=code_b0}
C {iopin.sym} -400 0 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p17 lab=vss}
T {input inverter and enables} 0 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MSEBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=se}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=se_b}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {arming only, light load on se} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MSEBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l5 lab=se}
C {lab_pin.sym} 620 -570 0 0 {name=l6 lab=se_b}
C {lab_pin.sym} 620 -630 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l8 lab=vdd}
T {arming only} 660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MESN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l9 lab=armed_b}
C {lab_pin.sym} 1220 -630 0 0 {name=l10 lab=ena_se}
C {lab_pin.sym} 1220 -570 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 -600 0 0 {name=l12 lab=vss}
T {NOR2, static} 1260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MESN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l13 lab=we}
C {lab_pin.sym} 1820 -630 0 0 {name=l14 lab=ena_se}
C {lab_pin.sym} 1820 -570 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 -600 0 0 {name=l16 lab=vss}
T {write holds se_i low} 1860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MESP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l17 lab=armed_b}
C {lab_pin.sym} 2420 -570 0 0 {name=l18 lab=ena_se_up}
C {lab_pin.sym} 2420 -630 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2420 -600 0 0 {name=l20 lab=vdd}
T {NOR2, static} 2460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MESP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -600 0 0 {name=l21 lab=we}
C {lab_pin.sym} 3020 -570 0 0 {name=l22 lab=ena_se}
C {lab_pin.sym} 3020 -630 0 0 {name=l23 lab=ena_se_up}
C {lab_pin.sym} 3020 -600 0 0 {name=l24 lab=vdd}
T {NOR2, static} 3060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=MECN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -600 0 0 {name=l25 lab=cal_done}
C {lab_pin.sym} 3620 -630 0 0 {name=l26 lab=ena_cal}
C {lab_pin.sym} 3620 -570 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3620 -600 0 0 {name=l28 lab=vss}
T {inverter, calibration runs through writes} 3660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MECP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -600 0 0 {name=l33 lab=cal_done}
C {lab_pin.sym} 4820 -570 0 0 {name=l34 lab=ena_cal}
C {lab_pin.sym} 4820 -630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 4820 -600 0 0 {name=l36 lab=vdd}
T {inverter} 4860 -620 0 0 0.2 0.2 {}
T {armed latch, OAI21 with inverter feedback} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MAN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l41 lab=se_b}
C {lab_pin.sym} 20 -330 0 0 {name=l42 lab=armed_b}
C {lab_pin.sym} 20 -270 0 0 {name=l43 lab=arm}
C {lab_pin.sym} 20 -300 0 0 {name=l44 lab=vss}
T {sets armed while se is low} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MAN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l45 lab=armed}
C {lab_pin.sym} 620 -330 0 0 {name=l46 lab=armed_b}
C {lab_pin.sym} 620 -270 0 0 {name=l47 lab=arm}
C {lab_pin.sym} 620 -300 0 0 {name=l48 lab=vss}
T {holds armed while se is high} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MAN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 lab=cal_done}
C {lab_pin.sym} 1220 -330 0 0 {name=l50 lab=arm}
C {lab_pin.sym} 1220 -270 0 0 {name=l51 lab=arm_low}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 lab=vss}
T {only after calibration} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MAP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l53 lab=se_b}
C {lab_pin.sym} 1820 -270 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 1820 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 -300 0 0 {name=l56 lab=vdd}
T {static} 1860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MAP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l57 lab=armed}
C {lab_pin.sym} 2420 -270 0 0 {name=l58 lab=armed_b}
C {lab_pin.sym} 2420 -330 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 2420 -300 0 0 {name=l60 lab=vdd}
T {static} 2460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MAP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l61 lab=cal_done}
C {lab_pin.sym} 3020 -270 0 0 {name=l62 lab=armed_b}
C {lab_pin.sym} 3020 -330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3020 -300 0 0 {name=l64 lab=vdd}
T {clears armed during calibration} 3060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MARN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -300 0 0 {name=l65 lab=armed_b}
C {lab_pin.sym} 3620 -330 0 0 {name=l66 lab=armed}
C {lab_pin.sym} 3620 -270 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3620 -300 0 0 {name=l68 lab=vss}
T {feedback only} 3660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MARP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l69 lab=armed_b}
C {lab_pin.sym} 4220 -270 0 0 {name=l70 lab=armed}
C {lab_pin.sym} 4220 -330 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 4220 -300 0 0 {name=l72 lab=vdd}
T {feedback only} 4260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -300 0 0 {name=MAN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -300 0 0 {name=l201 lab=we_b}
C {lab_pin.sym} 4820 -330 0 0 {name=l202 lab=arm_low}
C {lab_pin.sym} 4820 -270 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4820 -300 0 0 {name=l204 lab=vss}
T {arms only with we low} 4860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -300 0 0 {name=MAP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -300 0 0 {name=l205 lab=we_b}
C {lab_pin.sym} 5420 -270 0 0 {name=l206 lab=armed_b}
C {lab_pin.sym} 5420 -330 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 5420 -300 0 0 {name=l208 lab=vdd}
T {a write clears armed, as MAP3} 5460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -600 0 0 {name=MWEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -600 0 0 {name=l209 lab=we}
C {lab_pin.sym} 5420 -630 0 0 {name=l210 lab=we_b}
C {lab_pin.sym} 5420 -570 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 5420 -600 0 0 {name=l212 lab=vss}
T {inverter, arming only} 5460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -600 0 0 {name=MWEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 -600 0 0 {name=l213 lab=we}
C {lab_pin.sym} 6020 -570 0 0 {name=l214 lab=we_b}
C {lab_pin.sym} 6020 -630 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 6020 -600 0 0 {name=l216 lab=vdd}
T {inverter, arming only} 6060 -620 0 0 0.2 0.2 {}
T {search select, AOI22} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSN1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l73 lab=se}
C {lab_pin.sym} 20 -30 0 0 {name=l74 lab=sel_b}
C {lab_pin.sym} 20 30 0 0 {name=l75 lab=sel_se}
C {lab_pin.sym} 20 0 0 0 {name=l76 lab=vss}
T {se last in, next to output} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l77 lab=ena_se}
C {lab_pin.sym} 620 -30 0 0 {name=l78 lab=sel_se}
C {lab_pin.sym} 620 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l80 lab=vss}
T {two in series, start edge} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSN3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l81 lab=cal_se}
C {lab_pin.sym} 1220 -30 0 0 {name=l82 lab=sel_b}
C {lab_pin.sym} 1220 30 0 0 {name=l83 lab=sel_cal}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=vss}
T {same as the se side for the window} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSN4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l85 lab=ena_cal}
C {lab_pin.sym} 1820 -30 0 0 {name=l86 lab=sel_cal}
C {lab_pin.sym} 1820 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l88 lab=vss}
T {two in series} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MSP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l89 lab=se}
C {lab_pin.sym} 2420 30 0 0 {name=l90 lab=sel_b}
C {lab_pin.sym} 2420 -30 0 0 {name=l91 lab=sel_up}
C {lab_pin.sym} 2420 0 0 0 {name=l92 lab=vdd}
T {closing edge, has slack} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MSP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l93 lab=ena_se}
C {lab_pin.sym} 3020 30 0 0 {name=l94 lab=sel_b}
C {lab_pin.sym} 3020 -30 0 0 {name=l95 lab=sel_up}
C {lab_pin.sym} 3020 0 0 0 {name=l96 lab=vdd}
T {closing edge, has slack} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MSP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l97 lab=cal_se}
C {lab_pin.sym} 3620 30 0 0 {name=l98 lab=sel_up}
C {lab_pin.sym} 3620 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l100 lab=vdd}
T {closing edge, has slack} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MSP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l101 lab=ena_cal}
C {lab_pin.sym} 4220 30 0 0 {name=l102 lab=sel_up}
C {lab_pin.sym} 4220 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=l104 lab=vdd}
T {closing edge, has slack} 4260 -20 0 0 0.2 0.2 {}
T {se_i driver} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIP l=0.13u w=12.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l105 lab=sel_b}
C {lab_pin.sym} 20 330 0 0 {name=l106 lab=se_i}
C {lab_pin.sym} 20 270 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l108 lab=vdd}
T {16 line drivers, 70 fF} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MIN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l109 lab=sel_b}
C {lab_pin.sym} 620 270 0 0 {name=l110 lab=se_i}
C {lab_pin.sym} 620 330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l112 lab=vss}
T {closing edge, 70 fF} 660 280 0 0 0.2 0.2 {}
T {dummy search-line driver, copy of sl_driver with key high} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDN1 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l113 lab=se_i}
C {lab_pin.sym} 20 570 0 0 {name=l114 lab=dsl_b}
C {lab_pin.sym} 20 630 0 0 {name=l115 lab=dsl_stack}
C {lab_pin.sym} 20 600 0 0 {name=l116 lab=vss}
T {as the line driver, se_i on top} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MDN2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l118 lab=dsl_stack}
C {lab_pin.sym} 620 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l120 lab=vss}
T {as the line driver, key high} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l121 lab=se_i}
C {lab_pin.sym} 1220 630 0 0 {name=l122 lab=dsl_b}
C {lab_pin.sym} 1220 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=vdd}
T {as the line driver} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 630 0 0 {name=l126 lab=dsl_b}
C {lab_pin.sym} 1820 570 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l128 lab=vdd}
T {as the line driver, key high, off} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MDOP l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l129 lab=dsl_b}
C {lab_pin.sym} 2420 630 0 0 {name=l130 lab=dsl}
C {lab_pin.sym} 2420 570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 600 0 0 {name=l132 lab=vdd}
T {as the line driver output} 2460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MDON l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l133 lab=dsl_b}
C {lab_pin.sym} 3020 570 0 0 {name=l134 lab=dsl}
C {lab_pin.sym} 3020 630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l136 lab=vss}
T {as the line driver output} 3060 580 0 0 0.2 0.2 {}
T {match-line enable from the far end} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MEAN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l137 lab=dsl_far}
C {lab_pin.sym} 20 870 0 0 {name=l138 lab=en_far_b}
C {lab_pin.sym} 20 930 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l140 lab=vss}
T {start edge, light load on the line} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MEAP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l141 lab=dsl_far}
C {lab_pin.sym} 620 930 0 0 {name=l142 lab=en_far_b}
C {lab_pin.sym} 620 870 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l144 lab=vdd}
T {closing edge only} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MEP l=0.13u w=14.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l145 lab=en_far_b}
C {lab_pin.sym} 1220 930 0 0 {name=l146 lab=en}
C {lab_pin.sym} 1220 870 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l148 lab=vdd}
T {17 rows, 50 fF} 1260 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MEN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l149 lab=en_far_b}
C {lab_pin.sym} 1820 870 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1820 930 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l152 lab=vss}
T {closing edge, has slack} 1860 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MFN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l153 lab=en_far_b}
C {lab_pin.sym} 2420 870 0 0 {name=l154 lab=en_mid}
C {lab_pin.sym} 2420 930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l156 lab=vss}
T {en_b one stage after en} 2460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MFP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 900 0 0 {name=l157 lab=en_far_b}
C {lab_pin.sym} 3020 930 0 0 {name=l158 lab=en_mid}
C {lab_pin.sym} 3020 870 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 3020 900 0 0 {name=l160 lab=vdd}
T {en_b one stage after en} 3060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=MGN l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l161 lab=en_mid}
C {lab_pin.sym} 3620 870 0 0 {name=l162 lab=en_b}
C {lab_pin.sym} 3620 930 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3620 900 0 0 {name=l164 lab=vss}
T {17 initialise gates, 35 fF} 3660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=MGP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 900 0 0 {name=l165 lab=en_mid}
C {lab_pin.sym} 4220 930 0 0 {name=l166 lab=en_b}
C {lab_pin.sym} 4220 870 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 4220 900 0 0 {name=l168 lab=vdd}
T {17 initialise gates, 35 fF} 4260 880 0 0 0.2 0.2 {}
T {segment code drivers} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MC2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l169 lab=code2}
C {lab_pin.sym} 20 1170 0 0 {name=l170 lab=code_b2}
C {lab_pin.sym} 20 1230 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l172 lab=vss}
T {static, 300 fF, settles between trials} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MC2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l173 lab=code2}
C {lab_pin.sym} 620 1230 0 0 {name=l174 lab=code_b2}
C {lab_pin.sym} 620 1170 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l176 lab=vdd}
T {static, 300 fF, settles between trials} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l177 lab=code1}
C {lab_pin.sym} 1220 1170 0 0 {name=l178 lab=code_b1}
C {lab_pin.sym} 1220 1230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l180 lab=vss}
T {static, 300 fF} 1260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l181 lab=code1}
C {lab_pin.sym} 1820 1230 0 0 {name=l182 lab=code_b1}
C {lab_pin.sym} 1820 1170 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l184 lab=vdd}
T {static, 300 fF} 1860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MC0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l185 lab=code0}
C {lab_pin.sym} 2420 1170 0 0 {name=l186 lab=code_b0}
C {lab_pin.sym} 2420 1230 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l188 lab=vss}
T {static, 300 fF} 2460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MC0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1200 0 0 {name=l189 lab=code0}
C {lab_pin.sym} 3020 1230 0 0 {name=l190 lab=code_b0}
C {lab_pin.sym} 3020 1170 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l192 lab=vdd}
T {static, 300 fF} 3060 1180 0 0 0.2 0.2 {}
