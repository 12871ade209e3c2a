v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: switched-capacitor common-mode feedback} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vcmb}
C {opin.sym} -400 -60 0 0 {name=p7 lab=cmc}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=ph1}
C {ipin.sym} -400 20 0 0 {name=p9 lab=ph1n}
C {ipin.sym} -400 60 0 0 {name=p10 lab=ph2}
C {ipin.sym} -400 100 0 0 {name=p11 lab=ph2n}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=Cs1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=cmc}
T {sense 50 fF, always across outp and cmc} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=Cs2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 130 0 0 {name=l4 sig_type=std_logic lab=cmc}
T {sense 50 fF} 440 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=Cr1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l5 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 130 0 0 {name=l6 sig_type=std_logic lab=a1}
T {refresh 100 fF: charged to vcm and vcmb in p2, parallel to the sense cap in p1 so that p2 carries no extra load} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cr2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l7 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1000 130 0 0 {name=l8 sig_type=std_logic lab=a2}
T {refresh 100 fF} 1040 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=Ma1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1280 100 0 1 {name=l10 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1320 130 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {refresh switches are small: 25 fF settles in under 1 ns even at ss_cold} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=Ma1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 100 0 1 {name=l14 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} 1620 70 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=Ma2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 80 360 0 1 {name=l18 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 120 390 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Ma2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l21 sig_type=std_logic lab=a2}
C {lab_pin.sym} 380 360 0 1 {name=l22 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} 420 330 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 360 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=Mb1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 0 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 680 360 0 1 {name=l26 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 720 390 0 0 {name=l27 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 720 360 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=Mb1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 980 360 0 1 {name=l30 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} 1020 330 0 0 {name=l31 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1020 360 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=Mb2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l33 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1280 360 0 1 {name=l34 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1320 390 0 0 {name=l35 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1320 360 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=Mb2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l37 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 360 0 1 {name=l38 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} 1620 330 0 0 {name=l39 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1620 360 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=Mc1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l41 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 620 0 1 {name=l42 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 120 650 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 620 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=Mc1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 0 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 380 620 0 1 {name=l46 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 420 590 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 620 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=Mc2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 590 0 0 {name=l49 sig_type=std_logic lab=a2}
C {lab_pin.sym} 680 620 0 1 {name=l50 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 720 650 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 620 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=Mc2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=l53 sig_type=std_logic lab=a2}
C {lab_pin.sym} 980 620 0 1 {name=l54 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 1020 590 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 620 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=Md1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 0 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 620 0 1 {name=l58 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1320 650 0 0 {name=l59 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1320 620 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=Md1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1580 620 0 1 {name=l62 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 1620 590 0 0 {name=l63 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 620 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=Md2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 80 880 0 1 {name=l66 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 120 910 0 0 {name=l67 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=Md2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 910 0 0 {name=l69 sig_type=std_logic lab=b2}
C {lab_pin.sym} 380 880 0 1 {name=l70 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 420 850 0 0 {name=l71 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {capa.sym} 700 880 0 0 {name=Cwcmc m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 850 0 0 {name=l73 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 700 910 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire load} 740 920 0 0 0.15 0.15 {}
