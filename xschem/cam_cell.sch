v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cam_cell.sch : 10T binary CAM cell, NOR compare stacks} -420 -520 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -420 -480 0 0 0.4 0.4 {}
T {ports} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=bl}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=wl}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=sl}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=slb}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=ml}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=vss}
T {storage} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=db}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {minimum, so the access device wins a write} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l5 lab=d}
C {lab_pin.sym} 20 -210 0 0 {name=l6 lab=db}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=vss}
T {holds db low against compare-gate coupling} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=db}
C {lab_pin.sym} 420 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=d}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
T {minimum, so the access device wins a write} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l13 lab=db}
C {lab_pin.sym} 420 -210 0 0 {name=l14 lab=d}
C {lab_pin.sym} 420 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=vss}
T {holds d low against compare-gate coupling} 460 -200 0 0 0.2 0.2 {}
T {write access} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MA1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l17 lab=wl}
C {lab_pin.sym} 20 10 0 0 {name=l18 lab=bl}
C {lab_pin.sym} 20 70 0 0 {name=l19 lab=d}
C {lab_pin.sym} 20 40 0 0 {name=l20 lab=vss}
T {about 2.5x the pull-up, flips the cell within 1 ns at sf} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MA2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=l21 lab=wl}
C {lab_pin.sym} 420 10 0 0 {name=l22 lab=blb}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=db}
C {lab_pin.sym} 420 40 0 0 {name=l24 lab=vss}
T {matches MA1} 460 20 0 0 0.2 0.2 {}
T {compare stacks} 0 140 0 0 0.3 0.3 {}
T {The search-line device sits next to ml, so each matching cell adds exactly one inner node to ml whatever it stores, as the replica cell does.} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MC1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=sl}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=ml}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {0.6 um: one-bit miss holds ml far under the trip level at the calibrated code (one-row bench at ss: miss level 0.058 V against 0.102 V at 0.3 um)} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MC2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l29 lab=db}
C {lab_pin.sym} 20 350 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 20 410 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 380 0 0 {name=l32 lab=vss}
T {same as MC1, stack of two} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MC3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l33 lab=slb}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=ml}
C {lab_pin.sym} 420 290 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 420 260 0 0 {name=l36 lab=vss}
T {same as MC1} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MC4 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 380 0 0 {name=l37 lab=d}
C {lab_pin.sym} 420 350 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 420 410 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 380 0 0 {name=l40 lab=vss}
T {same as MC1} 460 360 0 0 0.2 0.2 {}
