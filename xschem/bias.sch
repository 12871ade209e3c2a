v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference, start-up, OTA and CMFB biases, vcmi, test-buffer biases} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=tm_en}
C {ipin.sym} -600 -220 0 0 {name=p12 lab=pd}
C {ipin.sym} -600 -180 0 0 {name=p13 lab=half}
C {opin.sym} -400 -180 0 0 {name=p4 lab=vcmi}
C {opin.sym} -400 -140 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vbnc}
C {opin.sym} -400 -60 0 0 {name=p7 lab=vbp}
C {opin.sym} -400 -20 0 0 {name=p8 lab=vbpc}
C {opin.sym} -400 20 0 0 {name=p9 lab=vcmb}
C {opin.sym} -400 60 0 0 {name=p10 lab=tbn}
C {opin.sym} -400 100 0 0 {name=p11 lab=tbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mc1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=nc}
C {lab_pin.sym} 80 100 0 1 {name=l2 sig_type=std_logic lab=nc}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {constant-gm core, unit device} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mc2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 100 0 1 {name=l6 sig_type=std_logic lab=nc}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {constant-gm core, 4 units, weak inversion: gm of Mc1 about 1.4/R} 440 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 700 100 0 0 {name=Rc w=0.5u l=280u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 700 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {core resistor 4 kohm, 21 uA per branch at tt} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=Mc3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 100 0 1 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 70 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {core PMOS mirror} 1040 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=Mc4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l15 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {core PMOS mirror} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=Ms1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l19 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 100 0 1 {name=l20 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 70 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {start-up pull-up, under 1 uA; its gate is pd, so it is off in power-down} 1640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=Ms2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l23 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 360 0 1 {name=l24 sig_type=std_logic lab=nc}
C {lab_pin.sym} 120 390 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 360 0 0 {name=l26 sig_type=std_logic lab=vss}
T {start-up sense: pulls su low once the core conducts} 140 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=Ms3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 360 0 1 {name=l28 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 390 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l30 sig_type=std_logic lab=vss}
T {start-up kick: pulls pg down while the core is off} 440 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=Mp1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 360 0 1 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 360 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {10 uA unit source} 740 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mna l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l35 sig_type=std_logic lab=qa}
C {lab_pin.sym} 980 360 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 390 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l38 sig_type=std_logic lab=vss}
T {vbn: 1.5 um against the sinks' 30.8 um, about 265 uA in each at tt; drain held at the cascode level} 1040 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=Mnb l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 360 0 1 {name=l40 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 390 0 0 {name=l41 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1320 360 0 0 {name=l42 sig_type=std_logic lab=vss}
T {one finger of the NMOS cascode} 1340 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=Mp2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l43 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 360 0 1 {name=l44 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 330 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 360 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {10 uA unit source} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=Mnc l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l47 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 80 620 0 1 {name=l48 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 650 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 620 0 0 {name=l50 sig_type=std_logic lab=vss}
T {vbnc diode at the cascode's L and a high current density, so the folding node tracks the cascode's Vgs and stays 0.22 to 0.33 V over corners} 140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=Mn1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 620 0 1 {name=l52 sig_type=std_logic lab=nc}
C {lab_pin.sym} 420 650 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 620 0 0 {name=l54 sig_type=std_logic lab=vss}
T {10 uA unit sink} 440 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=Mpd l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 620 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 590 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 620 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {vbp: one finger of the OTA tail} 740 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=Mn2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 590 0 0 {name=l59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 620 0 1 {name=l60 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1020 650 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 620 0 0 {name=l62 sig_type=std_logic lab=vss}
T {10 uA unit sink} 1040 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 620 0 0 {name=Mpe l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l63 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1280 620 0 1 {name=l64 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1320 590 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 620 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {vbpc diode at the PMOS cascode's L, so the top sources keep 0.2 to 0.3 V and the cascode stays saturated at ff, 1.14 V, 105 C} 1340 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=Mrt l=0.3u w=24u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l67 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1580 620 0 1 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 590 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 620 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {replica of one OTA half, device for device: tail, 10 of the OTA's 20 fingers} 1640 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=Mri l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 910 0 0 {name=l71 sig_type=std_logic lab=rf}
C {lab_pin.sym} 80 880 0 1 {name=l72 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 120 850 0 0 {name=l73 sig_type=std_logic lab=rs}
C {lab_pin.sym} 120 880 0 0 {name=l74 sig_type=std_logic lab=rs}
T {replica input, as M1} 140 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=Mrn l=0.5u w=30.8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l75 sig_type=std_logic lab=rf}
C {lab_pin.sym} 380 880 0 1 {name=l76 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 910 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 880 0 0 {name=l78 sig_type=std_logic lab=vss}
T {replica sink, as Mn1} 440 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=Mrnc l=0.3u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l79 sig_type=std_logic lab=rx}
C {lab_pin.sym} 680 880 0 1 {name=l80 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 720 910 0 0 {name=l81 sig_type=std_logic lab=rf}
C {lab_pin.sym} 720 880 0 0 {name=l82 sig_type=std_logic lab=vss}
T {replica NMOS cascode, as Mnc1} 740 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=Mrpc l=0.3u w=72u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 910 0 0 {name=l83 sig_type=std_logic lab=rx}
C {lab_pin.sym} 980 880 0 1 {name=l84 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 850 0 0 {name=l85 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1020 880 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {replica PMOS cascode, as Mpc1} 1040 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=Mrp l=0.2u w=28.8u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 910 0 0 {name=l87 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1280 880 0 1 {name=l88 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1320 850 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 880 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {replica top sources, as Mp1a and Mp1b together: rx equals the OTA's first-stage common mode} 1340 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=Mr2 l=0.2u w=67.2u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 910 0 0 {name=l91 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 1580 880 0 1 {name=l92 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1620 850 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 880 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {replica second stage, as M2p} 1640 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1140 0 0 {name=Mrl l=0.8u w=29u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l95 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 80 1140 0 1 {name=l96 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 120 1170 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1140 0 0 {name=l98 sig_type=std_logic lab=vss}
T {replica load, as Ml1 with one finger more: vcmb is the cmc level for a 0.6 V output. The diode sits near 0.52 V against the output's 0.6 V, which leaves vcmb 5 mV above cmc* with 28 fingers; the 29th takes that out (cmstar bench)} 140 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=Mn3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 0 {name=l99 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 380 1140 0 1 {name=l100 sig_type=std_logic lab=nc}
C {lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1140 0 0 {name=l102 sig_type=std_logic lab=vss}
T {42 uA sink for vcmi: 6 kohm at the node} 440 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1140 0 0 {name=Mpv l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l103 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 680 1140 0 1 {name=l104 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 720 1110 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1140 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {vcmi = vdd - Vsg: 0.34 V at tt, 0.28 V at ss_hot, 0.40 V at ff_cold; it falls with PMOS Vt, so the OTA tail keeps headroom at ss_cold} 740 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1140 0 0 {name=Cv model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1110 0 0 {name=l107 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1000 1170 0 0 {name=l108 sig_type=std_logic lab=vss}
T {vcmi decoupling 2.9 pF: the top-plate reset kicks vcmi by 4 mV (common mode) and it recovers with 18 ns} 1040 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1140 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 0 {name=l109 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1280 1140 0 1 {name=l110 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 1320 1170 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1140 0 0 {name=l112 sig_type=std_logic lab=vss}
T {tm_en inverter} 1340 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1140 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1580 1140 0 1 {name=l114 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 1620 1110 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1140 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {tm_en inverter} 1640 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=Mp3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l117 sig_type=std_logic lab=g3}
C {lab_pin.sym} 80 1400 0 1 {name=l118 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 1370 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1400 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {10 uA unit source for tbn} 140 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mg3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 0 {name=l121 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 380 1400 0 1 {name=l122 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 420 1370 0 0 {name=l123 sig_type=std_logic lab=g3}
C {lab_pin.sym} 420 1400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {tbn branch on with tm_en} 440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=Mtn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l125 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 680 1400 0 1 {name=l126 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 720 1430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {tbn: 10 uA per sg13_lv_nmos w=1u l=1u finger; the tbuf tail mirrors it (5 to 20 fingers for 50 to 200 uA)} 740 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mtnoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l129 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 980 1400 0 1 {name=l130 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1020 1430 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l132 sig_type=std_logic lab=vss}
T {tbn to vss with tm_en low} 1040 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=Mn4 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l133 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1280 1400 0 1 {name=l134 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1320 1430 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l136 sig_type=std_logic lab=vss}
T {10 uA unit sink for tbp} 1340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=Mg4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l137 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1580 1400 0 1 {name=l138 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 1620 1430 0 0 {name=l139 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1620 1400 0 0 {name=l140 sig_type=std_logic lab=vss}
T {tbp branch on with tm_en} 1640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1660 0 0 {name=Mtp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1690 0 0 {name=l141 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 80 1660 0 1 {name=l142 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 120 1630 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1660 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {tbp: 10 uA per sg13_lv_pmos w=4u l=1u finger; the tbuf tail mirrors it (5 to 20 fingers for 50 to 200 uA)} 140 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1660 0 0 {name=Mtpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1690 0 0 {name=l145 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 380 1660 0 1 {name=l146 sig_type=std_logic lab=tm_en}
C {lab_pin.sym} 420 1630 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1660 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {tbp to vdd with tm_en low} 440 1700 0 0 0.15 0.15 {}
C {capa.sym} 700 1660 0 0 {name=Cwnc m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1630 0 0 {name=l149 sig_type=std_logic lab=nc}
C {lab_pin.sym} 700 1690 0 0 {name=l150 sig_type=std_logic lab=vss}
T {wire load} 740 1700 0 0 0.15 0.15 {}
C {capa.sym} 1000 1660 0 0 {name=Cwpg m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 1630 0 0 {name=l151 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1000 1690 0 0 {name=l152 sig_type=std_logic lab=vss}
T {wire load} 1040 1700 0 0 0.15 0.15 {}
T {Half rate: with half high a copy of the vbp diode and of the vbn diode and cascode joins each line, so the tail and folding currents halve, and the second stage follows through the first-stage loads. The cascode lines keep their currents, so the cascodes keep their gate levels and the current sources gain headroom; only the vbpc diode takes a copy 0.5 um wide against its 0.7 um (Mpeh), which moves the PMOS cascode up by about 40 mV to share the top stack's lower Vsg between Mp1a and Mpc1. Two replica load fingers (Mrlh) join Mrl, because the replica's second stage, whose drain sits at vcmb, carries about 5 % more than M2p once vcmb falls by about 80 mV.} 100 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1920 0 0 {name=Mpdh l=0.3u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1890 0 0 {name=l1001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1920 0 1 {name=l1002 sig_type=std_logic lab=gd}
C {lab_pin.sym} 120 1950 0 0 {name=l1003 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 1920 0 0 {name=l1004 sig_type=std_logic lab=vdd}
T {vbp diode copy, in at half rate; 10 % wider than Mpd because the sink Mn1 gives about 5 % more once vbp rises} 140 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1920 0 0 {name=Mx1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l1005 sig_type=std_logic lab=gd}
C {lab_pin.sym} 380 1920 0 1 {name=l1006 sig_type=std_logic lab=half}
C {lab_pin.sym} 420 1950 0 0 {name=l1007 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 1920 0 0 {name=l1008 sig_type=std_logic lab=vss}
T {Mpdh gate on vbp at half rate} 440 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1920 0 0 {name=Mx2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=l1009 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 1920 0 1 {name=l1010 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 720 1950 0 0 {name=l1011 sig_type=std_logic lab=gd}
C {lab_pin.sym} 720 1920 0 0 {name=l1012 sig_type=std_logic lab=vdd}
T {Mpdh gate on vbp at half rate} 740 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1920 0 0 {name=Mx3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l1013 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1920 0 1 {name=l1014 sig_type=std_logic lab=half}
C {lab_pin.sym} 1020 1950 0 0 {name=l1015 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1020 1920 0 0 {name=l1016 sig_type=std_logic lab=vdd}
T {Mpdh off at full rate} 1040 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1920 0 0 {name=Mnah l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1890 0 0 {name=l1017 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1280 1920 0 1 {name=l1018 sig_type=std_logic lab=gv}
C {lab_pin.sym} 1320 1950 0 0 {name=l1019 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1920 0 0 {name=l1020 sig_type=std_logic lab=vss}
T {vbn diode copy, in at half rate} 1340 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1920 0 0 {name=Mnbh l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l1021 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 1920 0 1 {name=l1022 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1620 1950 0 0 {name=l1023 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1620 1920 0 0 {name=l1024 sig_type=std_logic lab=vss}
T {its cascode, as Mnb} 1640 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2180 0 0 {name=Mx4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2150 0 0 {name=l1025 sig_type=std_logic lab=gv}
C {lab_pin.sym} 80 2180 0 1 {name=l1026 sig_type=std_logic lab=half}
C {lab_pin.sym} 120 2210 0 0 {name=l1027 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 2180 0 0 {name=l1028 sig_type=std_logic lab=vss}
T {Mnah gate on vbn at half rate} 140 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2180 0 0 {name=Mx5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2150 0 0 {name=l1029 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 2180 0 1 {name=l1030 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 420 2210 0 0 {name=l1031 sig_type=std_logic lab=gv}
C {lab_pin.sym} 420 2180 0 0 {name=l1032 sig_type=std_logic lab=vdd}
T {Mnah gate on vbn at half rate} 440 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2180 0 0 {name=Mx6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2150 0 0 {name=l1033 sig_type=std_logic lab=gv}
C {lab_pin.sym} 680 2180 0 1 {name=l1034 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 720 2210 0 0 {name=l1035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2180 0 0 {name=l1036 sig_type=std_logic lab=vss}
T {Mnah off at full rate} 740 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2180 0 0 {name=Mpeh l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2150 0 0 {name=l1037 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2180 0 1 {name=l1038 sig_type=std_logic lab=ge}
C {lab_pin.sym} 1020 2210 0 0 {name=l1039 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 2180 0 0 {name=l1040 sig_type=std_logic lab=vdd}
T {vbpc diode copy, in at half rate} 1040 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2180 0 0 {name=Mx10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2150 0 0 {name=l1041 sig_type=std_logic lab=ge}
C {lab_pin.sym} 1280 2180 0 1 {name=l1042 sig_type=std_logic lab=half}
C {lab_pin.sym} 1320 2210 0 0 {name=l1043 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1320 2180 0 0 {name=l1044 sig_type=std_logic lab=vss}
T {Mpeh gate on vbpc at half rate} 1340 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2180 0 0 {name=Mx11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2150 0 0 {name=l1045 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 2180 0 1 {name=l1046 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 1620 2210 0 0 {name=l1047 sig_type=std_logic lab=ge}
C {lab_pin.sym} 1620 2180 0 0 {name=l1048 sig_type=std_logic lab=vdd}
T {Mpeh gate on vbpc at half rate} 1640 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=Mx12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2410 0 0 {name=l1049 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2440 0 1 {name=l1050 sig_type=std_logic lab=half}
C {lab_pin.sym} 120 2470 0 0 {name=l1051 sig_type=std_logic lab=ge}
C {lab_pin.sym} 120 2440 0 0 {name=l1052 sig_type=std_logic lab=vdd}
T {Mpeh off at full rate} 140 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2440 0 0 {name=Mrlh l=0.8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2410 0 0 {name=l1053 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 380 2440 0 1 {name=l1054 sig_type=std_logic lab=gl}
C {lab_pin.sym} 420 2470 0 0 {name=l1055 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2440 0 0 {name=l1056 sig_type=std_logic lab=vss}
T {replica load fingers, in at half rate} 440 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2440 0 0 {name=Mx7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2410 0 0 {name=l1057 sig_type=std_logic lab=gl}
C {lab_pin.sym} 680 2440 0 1 {name=l1058 sig_type=std_logic lab=half}
C {lab_pin.sym} 720 2470 0 0 {name=l1059 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 720 2440 0 0 {name=l1060 sig_type=std_logic lab=vss}
T {Mrlh gate on vcmb at half rate} 740 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2440 0 0 {name=Mx8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2410 0 0 {name=l1061 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 980 2440 0 1 {name=l1062 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 1020 2470 0 0 {name=l1063 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1020 2440 0 0 {name=l1064 sig_type=std_logic lab=vdd}
T {Mrlh gate on vcmb at half rate} 1040 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2440 0 0 {name=Mx9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2410 0 0 {name=l1065 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1280 2440 0 1 {name=l1066 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 1320 2470 0 0 {name=l1067 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2440 0 0 {name=l1068 sig_type=std_logic lab=vss}
T {Mrlh off at full rate} 1340 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2440 0 0 {name=Mi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2410 0 0 {name=l1069 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1580 2440 0 1 {name=l1070 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 2470 0 0 {name=l1071 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2440 0 0 {name=l1072 sig_type=std_logic lab=vss}
T {pd inverter} 1640 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2700 0 0 {name=Mi4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2670 0 0 {name=l1073 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2700 0 1 {name=l1074 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 2730 0 0 {name=l1075 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 120 2700 0 0 {name=l1076 sig_type=std_logic lab=vdd}
T {pd inverter} 140 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=Mi5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l1077 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 380 2700 0 1 {name=l1078 sig_type=std_logic lab=half}
C {lab_pin.sym} 420 2730 0 0 {name=l1079 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l1080 sig_type=std_logic lab=vss}
T {half inverter} 440 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=Mi6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2670 0 0 {name=l1081 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2700 0 1 {name=l1082 sig_type=std_logic lab=half}
C {lab_pin.sym} 720 2730 0 0 {name=l1083 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 720 2700 0 0 {name=l1084 sig_type=std_logic lab=vdd}
T {half inverter} 740 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2700 0 0 {name=Mk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l1085 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2700 0 1 {name=l1086 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1020 2730 0 0 {name=l1087 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 2700 0 0 {name=l1088 sig_type=std_logic lab=vdd}
T {power-down: core PMOS gates to vdd} 1040 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2700 0 0 {name=Mk2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 0 {name=l1089 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1280 2700 0 1 {name=l1090 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 2730 0 0 {name=l1091 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2700 0 0 {name=l1092 sig_type=std_logic lab=vss}
T {power-down: core NMOS gates to vss} 1340 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=Mk3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l1093 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 2700 0 1 {name=l1094 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 2730 0 0 {name=l1095 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=l1096 sig_type=std_logic lab=vss}
T {power-down: start-up held off} 1640 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2960 0 0 {name=Mk4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2930 0 0 {name=l1097 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 2960 0 1 {name=l1098 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 2990 0 0 {name=l1099 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2960 0 0 {name=l1100 sig_type=std_logic lab=vss}
T {power-down clamp} 140 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2960 0 0 {name=Mk5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2930 0 0 {name=l1101 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 380 2960 0 1 {name=l1102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 2990 0 0 {name=l1103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2960 0 0 {name=l1104 sig_type=std_logic lab=vss}
T {power-down clamp} 440 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2960 0 0 {name=Mk6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2930 0 0 {name=l1105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2960 0 1 {name=l1106 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 720 2990 0 0 {name=l1107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 2960 0 0 {name=l1108 sig_type=std_logic lab=vdd}
T {power-down clamp} 740 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2960 0 0 {name=Mk7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 0 {name=l1109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2960 0 1 {name=l1110 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1020 2990 0 0 {name=l1111 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 2960 0 0 {name=l1112 sig_type=std_logic lab=vdd}
T {power-down clamp} 1040 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2960 0 0 {name=Mk8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2930 0 0 {name=l1113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2960 0 1 {name=l1114 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1320 2990 0 0 {name=l1115 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1320 2960 0 0 {name=l1116 sig_type=std_logic lab=vdd}
T {power-down: vcmi to vdd, where its diode Mpv is off} 1340 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2960 0 0 {name=Mk9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 0 {name=l1117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2960 0 1 {name=l1118 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1620 2990 0 0 {name=l1119 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1620 2960 0 0 {name=l1120 sig_type=std_logic lab=vdd}
T {power-down: replica rx to vdd, so Mrp and Mr2 are off} 1640 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3220 0 0 {name=Mk10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3190 0 0 {name=l1121 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 80 3220 0 1 {name=l1122 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 3250 0 0 {name=l1123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3220 0 0 {name=l1124 sig_type=std_logic lab=vss}
T {power-down clamp} 140 3260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3220 0 0 {name=Mk11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3190 0 0 {name=l1125 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 380 3220 0 1 {name=l1126 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 3250 0 0 {name=l1127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3220 0 0 {name=l1128 sig_type=std_logic lab=vss}
T {power-down clamp, also in test mode} 440 3260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3220 0 0 {name=Mk12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3190 0 0 {name=l1129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3220 0 1 {name=l1130 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 720 3250 0 0 {name=l1131 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 720 3220 0 0 {name=l1132 sig_type=std_logic lab=vdd}
T {power-down clamp, also in test mode} 740 3260 0 0 0.15 0.15 {}
