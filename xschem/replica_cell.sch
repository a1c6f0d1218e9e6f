v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_cell.sch : compare stacks of cam_cell that never conduct} -420 -520 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} -420 -480 0 0 0.4 0.4 {}
T {ports} -420 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=sl}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=slb}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=ml}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
T {compare stacks, data gates at vss} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MC1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=sl}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=ml}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {as in cam_cell, same load on sl and ml} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MC2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 20 410 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 380 0 0 {name=l32 lab=vss}
T {as in cam_cell, always off} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MC3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l33 lab=slb}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=ml}
C {lab_pin.sym} 420 290 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vss}
T {as in cam_cell} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MC4 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 380 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 420 350 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 420 410 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 380 0 0 {name=l40 lab=vss}
T {as in cam_cell, always off} 460 360 0 0 0.2 0.2 {}
