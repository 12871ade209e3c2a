v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vin}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ph1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ph1n}
C {opin.sym} -400 -300 0 0 {name=p6 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bot}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {boot cap bottom to ground while ph1 is low} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mtop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=top}
T {charges the boot cap to vdd; its well rides on the top plate} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mcas l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {cascode: the gate node rises to vin + vdd} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Moff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=ph1n}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mon l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=top}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=ctl}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=top}
T {boot cap top onto the switch gates while ph1 is high} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mctl l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=ph1}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=ctl}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
T {holds Mon off while ph1 is low} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mfol l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=ctl}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=ph1}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=bot}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
T {Mon's gate follows the cap bottom, so no oxide sees more than vdd} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Min l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=vin}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=bot}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vss}
T {cap bottom onto the input while ph1 is high} 1540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cboot model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l33 lab=top}
C {lab_pin.sym} 1800 30 0 0 {name=l34 lab=bot}
T {486 fF against about 120 fF of gates and junctions, so the switch gates sit about 0.8 vdd above the input} 1840 40 0 0 0.15 0.15 {}
