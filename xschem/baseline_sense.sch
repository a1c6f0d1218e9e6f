v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseline_sense.sch : precharge-high NOR match-line sense, energy reference} -420 -720 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -680 0 0 0.4 0.4 {}
T {ports} -420 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ml}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=pre}
C {opin.sym} -400 -520 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {precharge and sense} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPRE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=pre}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=ml}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {restores the match line while idle} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l5 lab=ml}
C {lab_pin.sym} 620 -180 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l7 lab=out}
C {lab_pin.sym} 620 -150 0 0 {name=l8 lab=vdd}
T {one inverter, as a NOR sense} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l9 lab=ml}
C {lab_pin.sym} 620 120 0 0 {name=l10 lab=out}
C {lab_pin.sym} 620 180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l12 lab=vss}
T {one inverter, as a NOR sense} 660 130 0 0 0.2 0.2 {}
