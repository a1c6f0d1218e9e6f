v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ml_sense.sch : self-power-off match-line sense amplifier and latch} -420 -720 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -680 0 0 0.4 0.4 {}
T {ports} -420 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ml}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=repf_b}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=laen}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=code_b2}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=code_b1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=code_b0}
C {ipin.sym} -400 -300 0 0 {name=p13 lab=vb}
C {opin.sym} -400 -280 0 0 {name=p9 lab=fire}
C {opin.sym} -400 -240 0 0 {name=p10 lab=match}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
T {segments, one unit each, drawn apart for mismatch} 0 -560 0 0 0.3 0.3 {}
T {7 units of 0.4/1 um, about 11 uA each at tt: sized with the 0.6 um compare stacks so each code fires as before; small gate area keeps the segment node light} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MS0 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=code_b0}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=seg}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {unit current source} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MS1A l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l5 lab=code_b1}
C {lab_pin.sym} 620 -430 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l7 lab=seg}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=vdd}
T {unit} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MS1B l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l9 lab=code_b1}
C {lab_pin.sym} 1220 -430 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1220 -370 0 0 {name=l11 lab=seg}
C {lab_pin.sym} 1220 -400 0 0 {name=l12 lab=vdd}
T {unit} 1260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MS2A l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l13 lab=code_b2}
C {lab_pin.sym} 1820 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1820 -370 0 0 {name=l15 lab=seg}
C {lab_pin.sym} 1820 -400 0 0 {name=l16 lab=vdd}
T {unit} 1860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MS2B l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l17 lab=code_b2}
C {lab_pin.sym} 2420 -430 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 2420 -370 0 0 {name=l19 lab=seg}
C {lab_pin.sym} 2420 -400 0 0 {name=l20 lab=vdd}
T {unit} 2460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MS2C l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l21 lab=code_b2}
C {lab_pin.sym} 3020 -430 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 3020 -370 0 0 {name=l23 lab=seg}
C {lab_pin.sym} 3020 -400 0 0 {name=l24 lab=vdd}
T {unit} 3060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=MS2D l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=l25 lab=code_b2}
C {lab_pin.sym} 3620 -430 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 3620 -370 0 0 {name=l27 lab=seg}
C {lab_pin.sym} 3620 -400 0 0 {name=l28 lab=vdd}
T {unit} 3660 -420 0 0 0.2 0.2 {}
T {gate, initialise and sense} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MG l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l29 lab=gp}
C {lab_pin.sym} 20 -180 0 0 {name=l30 lab=seg}
C {lab_pin.sym} 20 -120 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 20 -150 0 0 {name=l32 lab=vdd}
T {small drain on sn and a light segment node} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 20 120 0 0 {name=l34 lab=ml}
C {lab_pin.sym} 20 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l36 lab=vss}
T {clears the match line while idle} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 620 120 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 620 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l40 lab=vss}
T {narrow, so a missing row's sn near 0.4 V at ss leaves c1 high} 660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l41 lab=en}
C {lab_pin.sym} 620 -180 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l43 lab=c1}
C {lab_pin.sym} 620 -150 0 0 {name=l44 lab=vdd}
T {restores c1 while idle} 660 -170 0 0 0.2 0.2 {}
T {keeper, holds c1 in both states} 1200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MKP l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l45 lab=fire}
C {lab_pin.sym} 1220 -180 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 -120 0 0 {name=l47 lab=c1}
C {lab_pin.sym} 1220 -150 0 0 {name=l48 lab=vdd}
T {short gate, light load on fire} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MKN l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l49 lab=fire}
C {lab_pin.sym} 1220 120 0 0 {name=l50 lab=c1}
C {lab_pin.sym} 1220 180 0 0 {name=l51 lab=nk}
C {lab_pin.sym} 1220 150 0 0 {name=l52 lab=vss}
T {holds c1 low after the cut, released with en} 1260 130 0 0 0.2 0.2 {}
T {delay loop} 1800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MD1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l53 lab=c1}
C {lab_pin.sym} 1820 -180 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1820 -120 0 0 {name=l55 lab=fire}
C {lab_pin.sym} 1820 -150 0 0 {name=l56 lab=vdd}
T {2:1, c1 falls fast once sn rises} 1860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MD1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l57 lab=c1}
C {lab_pin.sym} 1820 120 0 0 {name=l58 lab=fire}
C {lab_pin.sym} 1820 180 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l60 lab=vss}
T {restore edge is not critical} 1860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=MD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l61 lab=fire}
C {lab_pin.sym} 2420 -180 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2420 -120 0 0 {name=l63 lab=c1d}
C {lab_pin.sym} 2420 -150 0 0 {name=l64 lab=vdd}
T {one NAND input} 2460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l65 lab=fire}
C {lab_pin.sym} 2420 120 0 0 {name=l66 lab=c1d}
C {lab_pin.sym} 2420 180 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2420 150 0 0 {name=l68 lab=vss}
T {one NAND input, cut edge} 2460 130 0 0 0.2 0.2 {}
T {NAND3 on the gated PMOS} 3000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=MNP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -150 0 0 {name=l69 lab=en}
C {lab_pin.sym} 3020 -180 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 3020 -120 0 0 {name=l71 lab=gp}
C {lab_pin.sym} 3020 -150 0 0 {name=l72 lab=vdd}
T {only the rise of gp is timed} 3060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -150 0 0 {name=MNP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -150 0 0 {name=l73 lab=c1d}
C {lab_pin.sym} 3620 -180 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3620 -120 0 0 {name=l75 lab=gp}
C {lab_pin.sym} 3620 -150 0 0 {name=l76 lab=vdd}
T {self-power-off edge} 3660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -150 0 0 {name=MNP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -150 0 0 {name=l77 lab=repf_b}
C {lab_pin.sym} 4220 -180 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 4220 -120 0 0 {name=l79 lab=gp}
C {lab_pin.sym} 4220 -150 0 0 {name=l80 lab=vdd}
T {replica cut edge} 4260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MNN1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 150 0 0 {name=l81 lab=en}
C {lab_pin.sym} 3020 120 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 3020 180 0 0 {name=l83 lab=na}
C {lab_pin.sym} 3020 150 0 0 {name=l84 lab=vss}
T {three in series, turns the gate on in 0.1 ns} 3060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNN2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 300 0 0 {name=l85 lab=c1d}
C {lab_pin.sym} 3020 270 0 0 {name=l86 lab=na}
C {lab_pin.sym} 3020 330 0 0 {name=l87 lab=nb}
C {lab_pin.sym} 3020 300 0 0 {name=l88 lab=vss}
T {three in series} 3060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 450 0 0 {name=MNN3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 450 0 0 {name=l89 lab=repf_b}
C {lab_pin.sym} 3020 420 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 3020 480 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3020 450 0 0 {name=l92 lab=vss}
T {three in series} 3060 430 0 0 0.2 0.2 {}
T {match latch, transparent while laen is high} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MLEN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l93 lab=laen}
C {lab_pin.sym} 20 720 0 0 {name=l94 lab=fire}
C {lab_pin.sym} 20 780 0 0 {name=l95 lab=x}
C {lab_pin.sym} 20 750 0 0 {name=l96 lab=vss}
T {pass gate, wide enough that x overrides the feedback within 0.2 ns of laen at ss} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MLEP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 950 0 0 {name=l97 lab=laen_b}
C {lab_pin.sym} 20 920 0 0 {name=l98 lab=fire}
C {lab_pin.sym} 20 980 0 0 {name=l99 lab=x}
C {lab_pin.sym} 20 950 0 0 {name=l100 lab=vdd}
T {pass gate, as the n device} 60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MLIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l101 lab=laen}
C {lab_pin.sym} 620 720 0 0 {name=l102 lab=laen_b}
C {lab_pin.sym} 620 780 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l104 lab=vss}
T {local laen_b, releases the feedback as laen rises} 660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 950 0 0 {name=MLIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 950 0 0 {name=l105 lab=laen}
C {lab_pin.sym} 620 920 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 620 980 0 0 {name=l107 lab=laen_b}
C {lab_pin.sym} 620 950 0 0 {name=l108 lab=vdd}
T {local laen_b} 660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MXN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1220 720 0 0 {name=l110 lab=mb}
C {lab_pin.sym} 1220 780 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 750 0 0 {name=l112 lab=vss}
T {storage inverter, drives the output stage and feedback} 1260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 950 0 0 {name=MXP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 950 0 0 {name=l113 lab=x}
C {lab_pin.sym} 1220 920 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1220 980 0 0 {name=l115 lab=mb}
C {lab_pin.sym} 1220 950 0 0 {name=l116 lab=vdd}
T {storage inverter, widest single p device of the row} 1260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 950 0 0 {name=MFP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 950 0 0 {name=l117 lab=mb}
C {lab_pin.sym} 1820 920 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1820 980 0 0 {name=l119 lab=fp}
C {lab_pin.sym} 1820 950 0 0 {name=l120 lab=vdd}
T {weak feedback} 1860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MFP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l121 lab=laen}
C {lab_pin.sym} 1820 1070 0 0 {name=l122 lab=fp}
C {lab_pin.sym} 1820 1130 0 0 {name=l123 lab=x}
C {lab_pin.sym} 1820 1100 0 0 {name=l124 lab=vdd}
T {weak feedback, off while transparent} 1860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MFN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l125 lab=laen_b}
C {lab_pin.sym} 1820 720 0 0 {name=l126 lab=x}
C {lab_pin.sym} 1820 780 0 0 {name=l127 lab=fn}
C {lab_pin.sym} 1820 750 0 0 {name=l128 lab=vss}
T {weak feedback, off while transparent} 1860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MFN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l129 lab=mb}
C {lab_pin.sym} 1820 570 0 0 {name=l130 lab=fn}
C {lab_pin.sym} 1820 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l132 lab=vss}
T {weak feedback} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 750 0 0 {name=l133 lab=mb}
C {lab_pin.sym} 2420 720 0 0 {name=l134 lab=match}
C {lab_pin.sym} 2420 780 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2420 750 0 0 {name=l136 lab=vss}
T {drives the encoder input and 10 fF} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 950 0 0 {name=MOP l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 950 0 0 {name=l137 lab=mb}
C {lab_pin.sym} 2420 920 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2420 980 0 0 {name=l139 lab=match}
C {lab_pin.sym} 2420 950 0 0 {name=l140 lab=vdd}
T {drives the encoder input and 10 fF, two fingers of 0.6 um as drawn} 2460 930 0 0 0.2 0.2 {}
T {clamp and sense node} 0 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MX l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1350 0 0 {name=l141 lab=vb}
C {lab_pin.sym} 20 1320 0 0 {name=l142 lab=sn}
C {lab_pin.sym} 20 1380 0 0 {name=l143 lab=ml}
C {lab_pin.sym} 20 1350 0 0 {name=l144 lab=vss}
T {stops ml near vb - Vt, then only sn charges} 60 1330 0 0 0.2 0.2 {}
T {wide, so a one-bit miss two codes above calibration keeps c1 above 80% of vdd at ss and sf} 60 1360 0 0 0.2 0.2 {}
T {four fingers of 0.75 um, as drawn in the row} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MSI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1350 0 0 {name=l145 lab=en_b}
C {lab_pin.sym} 620 1320 0 0 {name=l146 lab=sn}
C {lab_pin.sym} 620 1380 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 620 1350 0 0 {name=l148 lab=vss}
T {clears sn while idle} 660 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=MKE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1350 0 0 {name=l149 lab=en}
C {lab_pin.sym} 1220 1320 0 0 {name=l150 lab=nk}
C {lab_pin.sym} 1220 1380 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1220 1350 0 0 {name=l152 lab=vss}
T {keeper off while idle, so MIP restores c1 without a fight} 1260 1330 0 0 0.2 0.2 {}
