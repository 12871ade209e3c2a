v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=in}
C {opin.sym} -400 -940 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=tbn}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=tbp}
C {ipin.sym} -400 -880 0 0 {name=p7 lab=tm_en}
C {ipin.sym} -400 -860 0 0 {name=p8 lab=fb}
T {Test buffer: NMOS and PMOS input pairs summed in a folded cascode, class-A PMOS output stage.} -400 -1100 0 0 0.3 0.3 {}
T {tbn must set 10 uA in a 1u/1u sg13_lv_nmos and tbp 10 uA in a 4u/1u sg13_lv_pmos, parked at the rails while tm_en is low. fb senses the pin.} -400 -1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lMEP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=lMEP_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 20 -370 0 1 {name=lMEP_20_30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -400 0 1 {name=lMEP_20_0 sig_type=std_logic lab=vdd}
T {enable inverter} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=lMEN_20_-30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 -280 0 0 {name=lMEN_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 20 -250 0 1 {name=lMEN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=lMEN_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -400 0 0 {name=MPASSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=lMPASSN_20_-30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 230 -400 0 0 {name=lMPASSN_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 270 -370 0 1 {name=lMPASSN_20_30 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 270 -400 0 1 {name=lMPASSN_20_0 sig_type=std_logic lab=vss}
T {gate line only, no DC current} 190 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -280 0 0 {name=MPARKGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -310 0 1 {name=lMPARKGN_20_-30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 230 -280 0 0 {name=lMPARKGN_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 270 -250 0 1 {name=lMPARKGN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -280 0 1 {name=lMPARKGN_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPASSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=lMPASSP_20_-30 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 480 -400 0 0 {name=lMPASSP_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 520 -370 0 1 {name=lMPASSP_20_30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 -400 0 1 {name=lMPASSP_20_0 sig_type=std_logic lab=vdd}
T {gate line only} 440 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=MPARKGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=lMPARKGP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -280 0 0 {name=lMPARKGP_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 520 -250 0 1 {name=lMPARKGP_20_30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 -280 0 1 {name=lMPARKGP_20_0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -400 0 0 {name=MPARKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=lMPARKN_20_-30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 730 -400 0 0 {name=lMPARKN_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 770 -370 0 1 {name=lMPARKN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -400 0 1 {name=lMPARKN_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -280 0 0 {name=MPARKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -310 0 1 {name=lMPARKP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 -280 0 0 {name=lMPARKP_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 770 -250 0 1 {name=lMPARKP_20_30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 770 -280 0 1 {name=lMPARKP_20_0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPARKO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=lMPARKO_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=lMPARKO_-20_0 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 1020 -370 0 1 {name=lMPARKO_20_30 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1020 -400 0 1 {name=lMPARKO_20_0 sig_type=std_logic lab=vdd}
T {output PMOS off when idle} 940 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=MPARKS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=lMPARKS_20_-30 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 980 -280 0 0 {name=lMPARKS_-20_0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1020 -250 0 1 {name=lMPARKS_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -280 0 1 {name=lMPARKS_20_0 sig_type=std_logic lab=vss}
T {sink cascode off when idle} 940 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MRN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=lMRN_20_-30 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 -750 0 0 {name=lMRN_-20_0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -720 0 1 {name=lMRN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -750 0 1 {name=lMRN_20_0 sig_type=std_logic lab=vss}
T {tbn: 10 uA in 1u/1u} -60 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -750 0 0 {name=MDP l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -780 0 1 {name=lMDP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -750 0 0 {name=lMDP_-20_0 sig_type=std_logic lab=pb}
C {lab_pin.sym} 270 -720 0 1 {name=lMDP_20_30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 270 -750 0 1 {name=lMDP_20_0 sig_type=std_logic lab=vdd}
T {PMOS unit, 10 uA} 190 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -750 0 0 {name=MRP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -780 0 1 {name=lMRP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -750 0 0 {name=lMRP_-20_0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 -720 0 1 {name=lMRP_20_30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -750 0 1 {name=lMRP_20_0 sig_type=std_logic lab=vdd}
T {tbp: 10 uA in 4u/1u} 440 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -750 0 0 {name=MDN l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -780 0 1 {name=lMDN_20_-30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 730 -750 0 0 {name=lMDN_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 770 -720 0 1 {name=lMDN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -750 0 1 {name=lMDN_20_0 sig_type=std_logic lab=vss}
T {NMOS unit, 10 uA} 690 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MTN l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=lMTN_20_-30 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 150 0 0 {name=lMTN_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 180 0 1 {name=lMTN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=lMTN_20_0 sig_type=std_logic lab=vss}
T {2 units, 20 uA} -60 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lM1_20_-30 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=lM1_-20_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 30 0 1 {name=lM1_20_30 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 0 0 1 {name=lM1_20_0 sig_type=std_logic lab=vss}
T {64 um2: NMOS Vt mismatch sets most of the offset change across the residue range} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=lM2_20_-30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 230 0 0 0 {name=lM2_-20_0 sig_type=std_logic lab=in}
C {lab_pin.sym} 270 30 0 1 {name=lM2_20_30 sig_type=std_logic lab=tn}
C {lab_pin.sym} 270 0 0 1 {name=lM2_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MTP l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=lMTP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=lMTP_-20_0 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -120 0 1 {name=lMTP_20_30 sig_type=std_logic lab=tp}
C {lab_pin.sym} 520 -150 0 1 {name=lMTP_20_0 sig_type=std_logic lab=vdd}
T {1 unit, 10 uA: the NMOS pair dominates, so the PMOS pair turning off above 0.7 V moves the offset less} 440 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=lM3_20_-30 sig_type=std_logic lab=tp}
C {lab_pin.sym} 480 0 0 0 {name=lM3_-20_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} 520 30 0 1 {name=lM3_20_30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 0 0 1 {name=lM3_20_0 sig_type=std_logic lab=vdd}
T {64 um2, weak inversion} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=lM4_20_-30 sig_type=std_logic lab=tp}
C {lab_pin.sym} 730 0 0 0 {name=lM4_-20_0 sig_type=std_logic lab=in}
C {lab_pin.sym} 770 30 0 1 {name=lM4_20_30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 770 0 0 1 {name=lM4_20_0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lM5_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lM5_-20_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 430 0 1 {name=lM5_20_30 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 400 0 1 {name=lM5_20_0 sig_type=std_logic lab=vdd}
T {low-voltage cascode mirror, 30 to 50 uA} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=M6 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=lM6_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 400 0 0 {name=lM6_-20_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} 270 430 0 1 {name=lM6_20_30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 270 400 0 1 {name=lM6_20_0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=M7 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=lM7_20_-30 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 550 0 0 {name=lM7_-20_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 580 0 1 {name=lM7_20_30 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 550 0 1 {name=lM7_20_0 sig_type=std_logic lab=vdd}
T {long for gain, a1 near 0.9 V} -60 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 550 0 0 {name=M8 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 520 0 1 {name=lM8_20_-30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 230 550 0 0 {name=lM8_-20_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 270 580 0 1 {name=lM8_20_30 sig_type=std_logic lab=out1}
C {lab_pin.sym} 270 550 0 1 {name=lM8_20_0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M11 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=lM11_20_-30 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 700 0 0 {name=lM11_-20_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 730 0 1 {name=lM11_20_30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 700 0 1 {name=lM11_20_0 sig_type=std_logic lab=vss}
T {long for gain, b1 near 0.3 V} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=M12 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=lM12_20_-30 sig_type=std_logic lab=out1}
C {lab_pin.sym} 230 700 0 0 {name=lM12_-20_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 270 730 0 1 {name=lM12_20_30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 270 700 0 1 {name=lM12_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M9 l=4u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=lM9_20_-30 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 850 0 0 {name=lM9_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 880 0 1 {name=lM9_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=lM9_20_0 sig_type=std_logic lab=vss}
T {3 units at 4u length for low gm, 40 uA} -60 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 850 0 0 {name=M10 l=4u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 820 0 1 {name=lM10_20_-30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 230 850 0 0 {name=lM10_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 270 880 0 1 {name=lM10_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 850 0 1 {name=lM10_20_0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 400 0 0 {name=MBP1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 370 0 1 {name=lMBP1_20_-30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 530 400 0 0 {name=lMBP1_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 570 430 0 1 {name=lMBP1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 400 0 1 {name=lMBP1_20_0 sig_type=std_logic lab=vss}
T {1 unit} 490 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 550 0 0 {name=MBP2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 520 0 1 {name=lMBP2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 550 0 0 {name=lMBP2_-20_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 570 580 0 1 {name=lMBP2_20_30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 570 550 0 1 {name=lMBP2_20_0 sig_type=std_logic lab=vdd}
T {vcp = vdd - 0.79 V at tt, so M6 and M8 both stay saturated at ff, 1.14 V, 105 C} 490 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MBN1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=lMBN1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=lMBN1_-20_0 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 430 0 1 {name=lMBN1_20_30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 400 0 1 {name=lMBN1_20_0 sig_type=std_logic lab=vdd}
T {1 unit} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MBN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=lMBN2_20_-30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 780 550 0 0 {name=lMBN2_-20_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 580 0 1 {name=lMBN2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=lMBN2_20_0 sig_type=std_logic lab=vss}
T {vcn about 0.7 V} 740 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 400 0 0 {name=MBS1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 1 {name=lMBS1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 400 0 0 {name=lMBS1_-20_0 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1070 430 0 1 {name=lMBS1_20_30 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1070 400 0 1 {name=lMBS1_20_0 sig_type=std_logic lab=vdd}
T {1 unit} 990 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 550 0 0 {name=MBS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 520 0 1 {name=lMBS2_20_-30 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1030 550 0 0 {name=lMBS2_-20_0 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1070 580 0 1 {name=lMBS2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 550 0 1 {name=lMBS2_20_0 sig_type=std_logic lab=vss}
T {vcs about 0.58 V, out down to 0.3 V} 990 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MO l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lMO_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=lMO_-20_0 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1120 30 0 1 {name=lMO_20_30 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 0 0 1 {name=lMO_20_0 sig_type=std_logic lab=vdd}
T {output pole near 50 MHz on 10 pF} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MSC l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=lMSC_20_-30 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 150 0 0 {name=lMSC_-20_0 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1120 180 0 1 {name=lMSC_20_30 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1120 150 0 1 {name=lMSC_20_0 sig_type=std_logic lab=vss}
T {cascode for second-stage gain} 1040 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MS l=2u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lMS_20_-30 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1080 300 0 0 {name=lMS_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1120 330 0 1 {name=lMS_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=lMS_20_0 sig_type=std_logic lab=vss}
T {25 units, 390 uA at tt} 1040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=RZ w=0.5e-6 l=150e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l_1400_0_t sig_type=std_logic lab=out1}
C {lab_pin.sym} 1400 30 0 1 {name=l_1400_0_b sig_type=std_logic lab=rz}
T {2.1 kohm, zero near the output pole} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 150 0 0 {name=CC model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 120 0 1 {name=l_1400_150_t sig_type=std_logic lab=rz}
C {lab_pin.sym} 1400 180 0 1 {name=l_1400_150_b sig_type=std_logic lab=out}
T {4.1 pF, 13 MHz loop at tt} 1340 195 0 0 0.2 0.2 {}
C {capa.sym} 1650 0 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1650 -30 0 1 {name=l_1650_0_t sig_type=std_logic lab=out1}
C {lab_pin.sym} 1650 30 0 1 {name=l_1650_0_b sig_type=std_logic lab=vss}
T {wire load} 1590 45 0 0 0.2 0.2 {}
C {capa.sym} 1650 150 0 0 {name=CW2 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 1650 120 0 1 {name=l_1650_150_t sig_type=std_logic lab=out}
C {lab_pin.sym} 1650 180 0 1 {name=l_1650_150_b sig_type=std_logic lab=vss}
T {wire load} 1590 195 0 0 0.2 0.2 {}
