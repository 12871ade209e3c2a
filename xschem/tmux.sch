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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=tm_en}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=outn}
T {Test mux: transmission gates from the residue to the test buffers, closed while tm_en is high.} -400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=lMEP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=lMEP_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 20 -220 0 1 {name=lMEP_20_30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -250 0 1 {name=lMEP_20_0 sig_type=std_logic lab=vdd}
T {enable inverter} -60 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=lMEN_20_-30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 -130 0 0 {name=lMEN_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 20 -100 0 1 {name=lMEN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=lMEN_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=lMNP_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 230 0 0 0 {name=lMNP_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 270 30 0 1 {name=lMNP_20_30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 270 0 0 1 {name=lMNP_20_0 sig_type=std_logic lab=vss}
T {small: about 1 fF on the residue when open} 190 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=MPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=lMPP_20_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 230 150 0 0 {name=lMPP_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 270 180 0 1 {name=lMPP_20_30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 270 150 0 1 {name=lMPP_20_0 sig_type=std_logic lab=vdd}
T {1.5 kohm with MNP, 0.3 ns into the buffer gate} 190 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=lMNN_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 0 0 0 {name=lMNN_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 520 30 0 1 {name=lMNN_20_30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 0 0 1 {name=lMNN_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=lMPN_20_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 150 0 0 {name=lMPN_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 520 180 0 1 {name=lMPN_20_30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 150 0 1 {name=lMPN_20_0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MPARKP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=lMPARKP_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 730 0 0 0 {name=lMPARKP_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 770 30 0 1 {name=lMPARKP_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=lMPARKP_20_0 sig_type=std_logic lab=vss}
T {buffer inputs parked low when open} 690 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MPARKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=lMPARKN_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 730 150 0 0 {name=lMPARKN_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 770 180 0 1 {name=lMPARKN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=lMPARKN_20_0 sig_type=std_logic lab=vss}
