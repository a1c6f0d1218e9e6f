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
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
T {chain, always on} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ntn}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {always on, 4 copies of the former switch; kept because its drop is part of the level that the trip levels were set at} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RT w=2e-6 l=49e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l5 lab=ntn}
C {lab_pin.sym} 0 -370 0 0 {name=l6 lab=vb}
T {a quarter of the resistance of the former 0.5 x 46 um, about 34 kOhm, sets about 11 uA at tt} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=vb}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vss}
T {same L and body bias as the clamp device MX; 4 copies at the former current density keep the level, halve its spread and bring the 2 mV start-up with CD to about 0.55 us at ss} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RB w=2e-6 l=29.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=nref}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=nd}
T {a quarter of the resistance of the former 0.5 x 28 um, 2 % shorter to hold vb at 0.79 V at tt and 0.78 V at ss} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSN l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {always on, 4 copies of the former switch, as MPN} 60 180 0 0 0.2 0.2 {}
T {decoupling} 1000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CD model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 1000 -370 0 0 {name=l42 lab=vss}
T {about 3.1 pF, the most that fits over the array; vb sags about half its kick below idle in a burst of matching searches} 1060 -420 0 0 0.2 0.2 {}
