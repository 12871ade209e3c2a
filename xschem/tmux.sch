v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vrefn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=tm_en}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=tsel1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=tsel0}
C {opin.sym} -400 -200 0 0 {name=p11 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p12 lab=outn}
T {Test mux: the residue or one of three reference positions to the test buffers, chosen by tsel1 and tsel0 while tm_en is high.} -400 -560 0 0 0.3 0.3 {}
T {00 residue, 01 vrefp on outp and vrefn on outn, 10 vcm on both, 11 vrefn on outp and vrefp on outn} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=tm_en}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -20 -130 0 0 {name=l6 lab=tm_en}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {enable inverter} -60 -85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -250 0 0 {name=xt1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -250 0 0 {name=l9 lab=tsel1}
C {lab_pin.sym} 340 -250 0 1 {name=l10 lab=tsel1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -130 0 0 {name=xt0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -130 0 0 {name=l11 lab=tsel0}
C {lab_pin.sym} 340 -130 0 1 {name=l12 lab=tsel0_b}
T {decode} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 600 -250 0 0 {name=xnres VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -290 0 0 {name=l13 lab=tm_en}
C {lab_pin.sym} 540 -250 0 0 {name=l14 lab=tsel1_b}
C {lab_pin.sym} 540 -210 0 0 {name=l15 lab=tsel0_b}
C {lab_pin.sym} 660 -250 0 1 {name=l16 lab=sres_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -130 0 0 {name=xires VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -130 0 0 {name=l17 lab=sres_b}
C {lab_pin.sym} 640 -130 0 1 {name=l18 lab=sres}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 -250 0 0 {name=xnref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -290 0 0 {name=l19 lab=tm_en}
C {lab_pin.sym} 840 -250 0 0 {name=l20 lab=tsel1_b}
C {lab_pin.sym} 840 -210 0 0 {name=l21 lab=tsel0}
C {lab_pin.sym} 960 -250 0 1 {name=l22 lab=sref_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -130 0 0 {name=xiref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -130 0 0 {name=l23 lab=sref_b}
C {lab_pin.sym} 940 -130 0 1 {name=l24 lab=sref}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1200 -250 0 0 {name=xnmid VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -290 0 0 {name=l25 lab=tm_en}
C {lab_pin.sym} 1140 -250 0 0 {name=l26 lab=tsel1}
C {lab_pin.sym} 1140 -210 0 0 {name=l27 lab=tsel0_b}
C {lab_pin.sym} 1260 -250 0 1 {name=l28 lab=smid_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -130 0 0 {name=ximid VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -130 0 0 {name=l29 lab=smid_b}
C {lab_pin.sym} 1240 -130 0 1 {name=l30 lab=smid}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 -250 0 0 {name=xnrev VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 -290 0 0 {name=l31 lab=tm_en}
C {lab_pin.sym} 1440 -250 0 0 {name=l32 lab=tsel1}
C {lab_pin.sym} 1440 -210 0 0 {name=l33 lab=tsel0}
C {lab_pin.sym} 1560 -250 0 1 {name=l34 lab=srev_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -130 0 0 {name=xirev VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 -130 0 0 {name=l35 lab=srev_b}
C {lab_pin.sym} 1540 -130 0 1 {name=l36 lab=srev}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNRESP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=sres}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
T {small: about 1 fF on the residue when open} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPRESP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l41 lab=inp}
C {lab_pin.sym} 230 0 0 0 {name=l42 lab=sres_b}
C {lab_pin.sym} 270 30 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 270 0 0 1 {name=l44 lab=vdd}
T {38 kohm with MN at 0.6 V at ss, 1.14 V, -40 C: 10 ns into the 0.26 pF buffer input} 190 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNREFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=sref}
C {lab_pin.sym} 520 30 0 1 {name=l47 lab=vrefp}
C {lab_pin.sym} 520 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPREFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l49 lab=vrefp}
C {lab_pin.sym} 730 0 0 0 {name=l50 lab=sref_b}
C {lab_pin.sym} 770 30 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 770 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNMIDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=smid}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPMIDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 1230 0 0 0 {name=l58 lab=smid_b}
C {lab_pin.sym} 1270 30 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 1270 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNREVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=srev}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=vrefn}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MPREVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l65 lab=vrefn}
C {lab_pin.sym} 1730 0 0 0 {name=l66 lab=srev_b}
C {lab_pin.sym} 1770 30 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 1770 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MPARKP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 1980 0 0 0 {name=l70 lab=en_b}
C {lab_pin.sym} 2020 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=vss}
T {buffer input parked low when off} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNRESN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l73 lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l74 lab=sres}
C {lab_pin.sym} 20 330 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 20 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=MPRESN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 230 300 0 0 {name=l78 lab=sres_b}
C {lab_pin.sym} 270 330 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 270 300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNREFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 480 300 0 0 {name=l82 lab=sref}
C {lab_pin.sym} 520 330 0 1 {name=l83 lab=vrefn}
C {lab_pin.sym} 520 300 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MPREFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l85 lab=vrefn}
C {lab_pin.sym} 730 300 0 0 {name=l86 lab=sref_b}
C {lab_pin.sym} 770 330 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 770 300 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNMIDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 980 300 0 0 {name=l90 lab=smid}
C {lab_pin.sym} 1020 330 0 1 {name=l91 lab=vcm}
C {lab_pin.sym} 1020 300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 300 0 0 {name=MPMIDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 270 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 1230 300 0 0 {name=l94 lab=smid_b}
C {lab_pin.sym} 1270 330 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 1270 300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNREVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 1480 300 0 0 {name=l98 lab=srev}
C {lab_pin.sym} 1520 330 0 1 {name=l99 lab=vrefp}
C {lab_pin.sym} 1520 300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 300 0 0 {name=MPREVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 270 0 1 {name=l101 lab=vrefp}
C {lab_pin.sym} 1730 300 0 0 {name=l102 lab=srev_b}
C {lab_pin.sym} 1770 330 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 1770 300 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MPARKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 1980 300 0 0 {name=l106 lab=en_b}
C {lab_pin.sym} 2020 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l108 lab=vss}
