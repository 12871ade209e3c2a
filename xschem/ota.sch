v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded-cascode PMOS-input first stage, Miller second stage} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -100 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=cmc}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 20 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -400 60 0 0 {name=p10 lab=vbp}
C {ipin.sym} -400 100 0 0 {name=p11 lab=vbpc}
C {ipin.sym} -400 140 0 0 {name=p12 lab=ph1}
C {ipin.sym} -400 180 0 0 {name=p13 lab=ph1n}
C {ipin.sym} -400 220 0 0 {name=p14 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=Mtail l=0.3u w=48u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} 80 100 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail 290 uA at tt, 20 fingers of 2.4 um so that the bias replica is one finger} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l5 sig_type=std_logic lab=f1}
C {lab_pin.sym} 380 100 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 70 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=s}
T {input pair 145 uA, gm 2.1 mS; short L keeps Cgs and so beta; bulk on source for headroom} 440 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l9 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 100 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 70 0 0 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 720 100 0 0 {name=l12 sig_type=std_logic lab=s}
T {input pair, matched to M1} 740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mn1 l=0.5u w=30.8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 980 100 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {folding sink 265 uA = input 145 + cascode 120, wide for a Vdsat near 0.19 V} 1040 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=Mn2 l=0.5u w=30.8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1280 100 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {folding sink, matched to Mn1} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=Mnc1 l=0.3u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 100 0 1 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1620 130 0 0 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1620 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NMOS cascode; L of the vbnc diode in bias, so the folding node tracks near 0.25 to 0.33 V} 1640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=Mnc2 l=0.3u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 80 360 0 1 {name=l26 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 390 0 0 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 120 360 0 0 {name=l28 sig_type=std_logic lab=vss}
T {NMOS cascode} 140 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Mpc1 l=0.3u w=72u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l29 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 360 0 1 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 360 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS cascode, wide for a low Vdsat: it keeps 30 mV or more of saturation margin at ff, 1.14 V, 105 C} 440 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=Mpc2 l=0.3u w=72u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l33 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 360 0 1 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 330 0 0 {name=l35 sig_type=std_logic lab=t2}
C {lab_pin.sym} 720 360 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS cascode} 740 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=Mp1a l=0.2u w=14.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 360 0 1 {name=l38 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {top source half gated by x1: the x1/x2 split sets the first-stage common mode and cancels for a differential signal} 1040 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 360 0 0 {name=Mp1b l=0.2u w=14.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1280 360 0 1 {name=l42 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1320 330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 360 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {top source half gated by x2} 1340 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=Mp2a l=0.2u w=14.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l45 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1580 360 0 1 {name=l46 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {top source half gated by x1} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=Mp2b l=0.2u w=14.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 0 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} 80 620 0 1 {name=l50 sig_type=std_logic lab=x2}
C {lab_pin.sym} 120 590 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 620 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {top source half gated by x2} 140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=M2p l=0.2u w=67.2u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 620 0 1 {name=l54 sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 590 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 620 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {second stage 280 uA, 3 mS; same 2.4 um finger as the top sources, so it mirrors them} 440 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=M2n l=0.2u w=67.2u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 620 0 1 {name=l58 sig_type=std_logic lab=x2}
C {lab_pin.sym} 720 590 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 620 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {second stage, matched to M2p} 740 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=Ml1 l=0.8u w=28u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 590 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 620 0 1 {name=l62 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 650 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 620 0 0 {name=l64 sig_type=std_logic lab=vss}
T {load set by cmc; long and wide for gain and a Vdsat under 0.3 V at an output of 0.35 V} 1040 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=Ml2 l=0.8u w=28u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 620 0 1 {name=l66 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1320 650 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 620 0 0 {name=l68 sig_type=std_logic lab=vss}
T {load set by cmc} 1340 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1600 620 0 0 {name=Rz1a w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1600 650 0 0 {name=l70 sig_type=std_logic lab=z1a}
T {nulling resistor 1.58 kohm at tt (7 ohm/sq rsil) in four straight 28 um bars: LHP zero near the crossover, 65 deg or more at every crossing of the extracted core. Longer bars bring the pole of Rz and the extracted x1 load down to the crossover (58.8 deg at ff, wcs, 1.26 V, 105 C with 33 um bars)} 1640 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 100 880 0 0 {name=Rz1b w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 850 0 0 {name=l71 sig_type=std_logic lab=z1a}
C {lab_pin.sym} 100 910 0 0 {name=l72 sig_type=std_logic lab=z1b}
T {nulling resistor bar} 140 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 400 880 0 0 {name=Rz1c w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 850 0 0 {name=l73 sig_type=std_logic lab=z1b}
C {lab_pin.sym} 400 910 0 0 {name=l74 sig_type=std_logic lab=z1c}
T {nulling resistor bar} 440 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 700 880 0 0 {name=Rz1d w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 850 0 0 {name=l75 sig_type=std_logic lab=z1c}
C {lab_pin.sym} 700 910 0 0 {name=l76 sig_type=std_logic lab=z1}
T {nulling resistor bar} 740 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1000 880 0 0 {name=Rz2a w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 850 0 0 {name=l77 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1000 910 0 0 {name=l78 sig_type=std_logic lab=z2a}
T {nulling resistor, as Rz1} 1040 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1300 880 0 0 {name=Rz2b w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l79 sig_type=std_logic lab=z2a}
C {lab_pin.sym} 1300 910 0 0 {name=l80 sig_type=std_logic lab=z2b}
T {nulling resistor bar} 1340 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1600 880 0 0 {name=Rz2c w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 850 0 0 {name=l81 sig_type=std_logic lab=z2b}
C {lab_pin.sym} 1600 910 0 0 {name=l82 sig_type=std_logic lab=z2c}
T {nulling resistor bar} 1640 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 100 1140 0 0 {name=Rz2d w=0.5u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1110 0 0 {name=l83 sig_type=std_logic lab=z2c}
C {lab_pin.sym} 100 1170 0 0 {name=l84 sig_type=std_logic lab=z2}
T {nulling resistor bar} 140 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1140 0 0 {name=Cc1 model=cap_cmim w=18.6u l=18.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l85 sig_type=std_logic lab=z1}
C {lab_pin.sym} 400 1170 0 0 {name=l86 sig_type=std_logic lab=outp}
T {Miller 0.52 pF: loop crossover 317 MHz at tt, 243 MHz at ss_hot} 440 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1140 0 0 {name=Cc2 model=cap_cmim w=18.6u l=18.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1110 0 0 {name=l87 sig_type=std_logic lab=z2}
C {lab_pin.sym} 700 1170 0 0 {name=l88 sig_type=std_logic lab=outn}
T {Miller 0.52 pF} 740 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=Msn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 1140 0 1 {name=l90 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1020 1170 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 1140 0 0 {name=l92 sig_type=std_logic lab=vss}
T {p1 reset: outputs shorted, near 0.15 kohm with Msp at tt; doubled so that a full-scale residue clears within p1 at ss and -40 C} 1040 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1140 0 0 {name=Msp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 1140 0 1 {name=l94 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 1320 1110 0 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 1140 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {p1 reset, PMOS half} 1340 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1140 0 0 {name=Men l=0.13u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 0 {name=l97 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 1140 0 1 {name=l98 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1620 1170 0 0 {name=l99 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 1140 0 0 {name=l100 sig_type=std_logic lab=vss}
T {p1 reset of the first stage: x1 and x2 equalised, or the Miller capacitors keep the last residue. The second stage multiplies this resistance by 1 + gm2 R(outputs) in the reset time constant, and at ss and -40 C x1 sits near 0.48 V where Mep is off, so Men alone must be strong: 36 um leaves 1.6 mV of a 0.5 V residue at the end of p1 at ss_cold, where 12 um left 27 mV} 1640 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=Mep l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l101 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 1400 0 1 {name=l102 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 120 1370 0 0 {name=l103 sig_type=std_logic lab=x2}
C {lab_pin.sym} 120 1400 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {p1 equaliser, PMOS half} 140 1440 0 0 0.15 0.15 {}
C {capa.sym} 400 1400 0 0 {name=Cwx1 m=1 value=4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1370 0 0 {name=l105 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 1430 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 440 1440 0 0 0.15 0.15 {}
C {capa.sym} 700 1400 0 0 {name=Cwx2 m=1 value=4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1370 0 0 {name=l107 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 1430 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 740 1440 0 0 0.15 0.15 {}
C {capa.sym} 1000 1400 0 0 {name=Cwf1 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 1370 0 0 {name=l109 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1000 1430 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 1040 1440 0 0 0.15 0.15 {}
C {capa.sym} 1300 1400 0 0 {name=Cwf2 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1300 1370 0 0 {name=l111 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1300 1430 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 1340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=Mcl l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l113 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 1400 0 1 {name=l114 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 1430 0 0 {name=l115 sig_type=std_logic lab=cms}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=Mcl2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l133 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1580 1560 0 1 {name=l134 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 1590 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l116 sig_type=std_logic lab=vss}
T {power-down clamp: with the bias off, x1, x2 and cmc are no bias line and would float on the Miller and sense capacitors, so cmc is pulled to vss to open the second stage. 4 um long, because in operation cmc is held only by the CMFB capacitors and the noise and loop benches hold it through 10 Mohm: a 0.5 um clamp leaked 4.3 nA at tt and 105 C, 43 mV there, and one 4 um device still too much at ff and 105 C, so two are stacked. 1 um wide for the Metal2 minimum area} 1640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 0 0 {name=Mcx1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 0 {name=l117 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 1700 0 1 {name=l118 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 120 1670 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1700 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=Mcx2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l121 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 1700 0 1 {name=l122 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 420 1670 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1700 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {power-down clamps of x1 and x2: with only cmc clamped, x1 and x2 float low and leave the second-stage PMOS fully on, so the next stage's sampling charge comes from vdd through the outputs at every clock. 4 um long: a minimum-length clamp leaks tens of nA into x1 and x2 at ff and 105 C and moves the output common mode} 140 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1700 0 0 {name=Mpi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l125 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 680 1700 0 1 {name=l126 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 1670 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1700 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=Mni l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l129 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 980 1700 0 1 {name=l130 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 1730 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1700 0 0 {name=l132 sig_type=std_logic lab=vss}
T {pd inverter for the clamps} 1040 1740 0 0 0.15 0.15 {}
