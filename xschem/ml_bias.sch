v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ml_bias.sch : clamp bias of the match-line sense node} -420 -720 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -680 0 0 0.4 0.4 {}
T {ports} -420 -640 0 0 0.3 0.3 {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=vb}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=cal_done}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
T {operating chain} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ntn}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {always on, copy of the boost switch} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RT w=0.5e-6 l=46e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l5 lab=ntn}
C {lab_pin.sym} 0 -370 0 0 {name=l6 lab=vb}
T {about 125 kOhm, sets about 2.8 uA at tt} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=vb}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vss}
T {same L and body bias as the clamp device MX} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RB w=0.5e-6 l=28e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=nref}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=nd}
T {about 0.23 V of Vref at tt, sized for 100 mV of miss margin at ss} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {always on, copy of the boost switch} 60 180 0 0 0.2 0.2 {}
T {boost chain, 24 copies, on while cal_done is low, settles vb within 5 mV in 30 ns at ss and -40 C} 1000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l17 lab=done_d}
C {lab_pin.sym} 1020 -630 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 -570 0 0 {name=l19 lab=ntb}
C {lab_pin.sym} 1020 -600 0 0 {name=l20 lab=vdd}
T {24 copies of MPN} 1060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -400 0 0 {name=RTB w=0.5e-6 l=46e-6 model=rhigh body=vss spiceprefix=X b=0 m=24}
C {lab_pin.sym} 1000 -430 0 0 {name=l21 lab=ntb}
C {lab_pin.sym} 1000 -370 0 0 {name=l22 lab=vb}
T {24 copies of RT} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MBB l=0.13u w=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 1020 -230 0 0 {name=l24 lab=vb}
C {lab_pin.sym} 1020 -170 0 0 {name=l25 lab=nrefb}
C {lab_pin.sym} 1020 -200 0 0 {name=l26 lab=vss}
T {24 copies of MB} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RBB w=0.5e-6 l=28e-6 model=rhigh body=vss spiceprefix=X b=0 m=24}
C {lab_pin.sym} 1000 -30 0 0 {name=l27 lab=nrefb}
C {lab_pin.sym} 1000 30 0 0 {name=l28 lab=ndb}
T {24 copies of RB} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MSB l=0.13u w=1u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l29 lab=done_b}
C {lab_pin.sym} 1020 170 0 0 {name=l30 lab=ndb}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {24 copies of MSN; 1 um keeps the hand-over within 6 mV, with 0.5 um the off branches' bottom node floated and the ff pattern run stopped} 1060 180 0 0 0.2 0.2 {}
T {boost enable} 2000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -600 0 0 {name=l33 lab=cal_done}
C {lab_pin.sym} 2020 -630 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2020 -570 0 0 {name=l35 lab=done_b}
C {lab_pin.sym} 2020 -600 0 0 {name=l36 lab=vdd}
T {inverter, opens the bottom switches 0.15 ns after cal_done at ss} 2060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l37 lab=cal_done}
C {lab_pin.sym} 2020 -430 0 0 {name=l38 lab=done_b}
C {lab_pin.sym} 2020 -370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l40 lab=vss}
T {inverter} 2060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l43 lab=done_b}
C {lab_pin.sym} 2420 -630 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 2420 -570 0 0 {name=l45 lab=done_d}
C {lab_pin.sym} 2420 -600 0 0 {name=l46 lab=vdd}
T {second inverter, opens MPB 0.18 ns after MSB at ss} 2460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l47 lab=done_b}
C {lab_pin.sym} 2420 -430 0 0 {name=l48 lab=done_d}
C {lab_pin.sym} 2420 -370 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2420 -400 0 0 {name=l50 lab=vss}
T {second inverter} 2460 -420 0 0 0.2 0.2 {}
T {decoupling} 2000 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 2000 30 0 0 {name=l42 lab=vss}
T {about 1 pF, holds the kick of 17 matching rows near 50 mV} 2060 -20 0 0 0.2 0.2 {}
