v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p_vinp lab=vinp}
C {ipin.sym} -400 -340 0 0 {name=p_vinn lab=vinn}
C {ipin.sym} -400 -320 0 0 {name=p_vrefp lab=vrefp}
C {ipin.sym} -400 -300 0 0 {name=p_vrefn lab=vrefn}
C {ipin.sym} -400 -280 0 0 {name=p_vcmi lab=vcmi}
C {iopin.sym} -400 -260 0 0 {name=p_sump lab=sump}
C {iopin.sym} -400 -240 0 0 {name=p_sumn lab=sumn}
C {iopin.sym} -400 -220 0 0 {name=p_voutp lab=voutp}
C {iopin.sym} -400 -200 0 0 {name=p_voutn lab=voutn}
C {ipin.sym} -400 -180 0 0 {name=p_ph1 lab=ph1}
C {ipin.sym} -400 -160 0 0 {name=p_ph1n lab=ph1n}
C {ipin.sym} -400 -140 0 0 {name=p_ph1e lab=ph1e}
C {ipin.sym} -400 -120 0 0 {name=p_ph1en lab=ph1en}
C {ipin.sym} -400 -100 0 0 {name=p_ph2 lab=ph2}
C {ipin.sym} -400 -80 0 0 {name=p_ph2n lab=ph2n}
C {ipin.sym} -400 -60 0 0 {name=p_ap lab=ap}
C {ipin.sym} -400 -40 0 0 {name=p_ap_n lab=ap_n}
C {ipin.sym} -400 -20 0 0 {name=p_an lab=an}
C {ipin.sym} -400 0 0 0 {name=p_an_n lab=an_n}
C {ipin.sym} -400 20 0 0 {name=p_bp lab=bp}
C {ipin.sym} -400 40 0 0 {name=p_bp_n lab=bp_n}
C {ipin.sym} -400 60 0 0 {name=p_bn lab=bn}
C {ipin.sym} -400 80 0 0 {name=p_bn_n lab=bn_n}
C {ipin.sym} -400 100 0 0 {name=p_bsp lab=bsp}
C {ipin.sym} -400 120 0 0 {name=p_bsn lab=bsn}
T {unit capacitor 6.4 x 6.4 um cap_cmim, 62.5 fF at 1.5 fF/um2 plus fringe} -400 -520 0 0 0.4 0.4 {}
T {positive side} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cfp0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l34 lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l35 lab=bfp}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=Cfp1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l37 lab=sump}
C {lab_pin.sym} 160 30 0 0 {name=l38 lab=bfp}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=Cfp2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l40 lab=sump}
C {lab_pin.sym} 320 30 0 0 {name=l41 lab=bfp}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=Cfp3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l43 lab=sump}
C {lab_pin.sym} 480 30 0 0 {name=l44 lab=bfp}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cap0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l46 lab=sump}
C {lab_pin.sym} 700 30 0 0 {name=l47 lab=bap}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Cbp0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l49 lab=sump}
C {lab_pin.sym} 1100 30 0 0 {name=l50 lab=bbp}
C {sg13g2_pr/cap_cmim.sym} 860 0 0 0 {name=Cap1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l52 lab=sump}
C {lab_pin.sym} 860 30 0 0 {name=l53 lab=bap}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=Cbp1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l55 lab=sump}
C {lab_pin.sym} 1260 30 0 0 {name=l56 lab=bbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Minfpn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l58 lab=vinp}
C {lab_pin.sym} -20 300 0 0 {name=l59 lab=bsp}
C {lab_pin.sym} 20 330 0 0 {name=l60 lab=bfp}
C {lab_pin.sym} 20 300 0 0 {name=l61 lab=vss}
T {input switch, gate bootstrapped about 0.8 vdd above the input: 55 to 65 ohm with the pmos at ss_cold} 90 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Minfpp l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l64 lab=vinp}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=ph1n}
C {lab_pin.sym} 20 470 0 0 {name=l66 lab=bfp}
C {lab_pin.sym} 20 500 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Minapn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l69 lab=vinp}
C {lab_pin.sym} 680 300 0 0 {name=l70 lab=bsp}
C {lab_pin.sym} 720 330 0 0 {name=l71 lab=bap}
C {lab_pin.sym} 720 300 0 0 {name=l72 lab=vss}
T {half-size switch for a 125 fF half} 790 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=Minapp l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 0 {name=l75 lab=vinp}
C {lab_pin.sym} 680 500 0 0 {name=l76 lab=ph1n}
C {lab_pin.sym} 720 470 0 0 {name=l77 lab=bap}
C {lab_pin.sym} 720 500 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=Minbpn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l80 lab=vinp}
C {lab_pin.sym} 1080 300 0 0 {name=l81 lab=bsp}
C {lab_pin.sym} 1120 330 0 0 {name=l82 lab=bbp}
C {lab_pin.sym} 1120 300 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=Minbpp l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l85 lab=vinp}
C {lab_pin.sym} 1080 500 0 0 {name=l86 lab=ph1n}
C {lab_pin.sym} 1120 470 0 0 {name=l87 lab=bbp}
C {lab_pin.sym} 1120 500 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mtopp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l90 lab=sump}
C {lab_pin.sym} 1580 0 0 0 {name=l91 lab=ph1e}
C {lab_pin.sym} 1620 30 0 0 {name=l92 lab=vcmi}
C {lab_pin.sym} 1620 0 0 0 {name=l93 lab=vss}
T {500 ohm at vcmi 0.4 V ss_cold: 0.25 ns on 500 fF} 1690 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mfbpn l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l96 lab=voutp}
C {lab_pin.sym} -20 800 0 0 {name=l97 lab=ph2}
C {lab_pin.sym} 20 830 0 0 {name=l98 lab=bfp}
C {lab_pin.sym} 20 800 0 0 {name=l99 lab=vss}
T {ph2 feedback switch: 5 deg of loop phase at 200 MHz, 0.6 V, ss_cold} 90 750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mfbpp l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l102 lab=voutp}
C {lab_pin.sym} -20 1000 0 0 {name=l103 lab=ph2n}
C {lab_pin.sym} 20 970 0 0 {name=l104 lab=bfp}
C {lab_pin.sym} 20 1000 0 0 {name=l105 lab=voutp}
T {own n-well on the output: no body effect, about 3x the conductance at 0.6 V} 90 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=Mrpbap l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l108 lab=bap}
C {lab_pin.sym} 680 800 0 0 {name=l109 lab=ap_n}
C {lab_pin.sym} 720 770 0 0 {name=l110 lab=vrefp}
C {lab_pin.sym} 720 800 0 0 {name=l111 lab=vdd}
T {250 ohm at 0.85 V ss_cold: 30 ps on a half} 790 750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=Mrnbap l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l114 lab=bap}
C {lab_pin.sym} 680 1000 0 0 {name=l115 lab=an}
C {lab_pin.sym} 720 1030 0 0 {name=l116 lab=vrefn}
C {lab_pin.sym} 720 1000 0 0 {name=l117 lab=vss}
T {230 ohm at 0.35 V ss_cold} 790 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=Mrpbbp l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 830 0 0 {name=l120 lab=bbp}
C {lab_pin.sym} 1080 800 0 0 {name=l121 lab=bp_n}
C {lab_pin.sym} 1120 770 0 0 {name=l122 lab=vrefp}
C {lab_pin.sym} 1120 800 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=Mrnbbp l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l125 lab=bbp}
C {lab_pin.sym} 1080 1000 0 0 {name=l126 lab=bn}
C {lab_pin.sym} 1120 1030 0 0 {name=l127 lab=vrefn}
C {lab_pin.sym} 1120 1000 0 0 {name=l128 lab=vss}
C {capa.sym} 1600 300 0 0 {name=Cwsump m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1600 270 0 0 {name=l130 lab=sump}
C {lab_pin.sym} 1600 330 0 0 {name=l131 lab=vss}
C {capa.sym} 1800 300 0 0 {name=Cwbfp m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 1800 270 0 0 {name=l133 lab=bfp}
C {lab_pin.sym} 1800 330 0 0 {name=l134 lab=vss}
C {capa.sym} 1600 600 0 0 {name=Cwbap m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1600 570 0 0 {name=l136 lab=bap}
C {lab_pin.sym} 1600 630 0 0 {name=l137 lab=vss}
C {capa.sym} 1800 600 0 0 {name=Cwbbp m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1800 570 0 0 {name=l139 lab=bbp}
C {lab_pin.sym} 1800 630 0 0 {name=l140 lab=vss}
C {capa.sym} 2000 300 0 0 {name=Cwellp m=1 value=25f lvs_ignore=open}
C {lab_pin.sym} 2000 270 0 0 {name=l142 lab=voutp}
C {lab_pin.sym} 2000 330 0 0 {name=l143 lab=vss}
T {negative side} 0 1280 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=Cfn0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l146 lab=sumn}
C {lab_pin.sym} 0 1430 0 0 {name=l147 lab=bfn}
C {sg13g2_pr/cap_cmim.sym} 160 1400 0 0 {name=Cfn1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1370 0 0 {name=l149 lab=sumn}
C {lab_pin.sym} 160 1430 0 0 {name=l150 lab=bfn}
C {sg13g2_pr/cap_cmim.sym} 320 1400 0 0 {name=Cfn2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l152 lab=sumn}
C {lab_pin.sym} 320 1430 0 0 {name=l153 lab=bfn}
C {sg13g2_pr/cap_cmim.sym} 480 1400 0 0 {name=Cfn3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 0 {name=l155 lab=sumn}
C {lab_pin.sym} 480 1430 0 0 {name=l156 lab=bfn}
C {sg13g2_pr/cap_cmim.sym} 700 1400 0 0 {name=Can0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 0 {name=l158 lab=sumn}
C {lab_pin.sym} 700 1430 0 0 {name=l159 lab=ban}
C {sg13g2_pr/cap_cmim.sym} 1100 1400 0 0 {name=Cbn0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 0 {name=l161 lab=sumn}
C {lab_pin.sym} 1100 1430 0 0 {name=l162 lab=bbn}
C {sg13g2_pr/cap_cmim.sym} 860 1400 0 0 {name=Can1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l164 lab=sumn}
C {lab_pin.sym} 860 1430 0 0 {name=l165 lab=ban}
C {sg13g2_pr/cap_cmim.sym} 1260 1400 0 0 {name=Cbn1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 0 {name=l167 lab=sumn}
C {lab_pin.sym} 1260 1430 0 0 {name=l168 lab=bbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Minfnn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l170 lab=vinn}
C {lab_pin.sym} -20 1700 0 0 {name=l171 lab=bsn}
C {lab_pin.sym} 20 1730 0 0 {name=l172 lab=bfn}
C {lab_pin.sym} 20 1700 0 0 {name=l173 lab=vss}
T {input switch, gate bootstrapped about 0.8 vdd above the input: 55 to 65 ohm with the pmos at ss_cold} 90 1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=Minfnp l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l176 lab=vinn}
C {lab_pin.sym} -20 1900 0 0 {name=l177 lab=ph1n}
C {lab_pin.sym} 20 1870 0 0 {name=l178 lab=bfn}
C {lab_pin.sym} 20 1900 0 0 {name=l179 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=Minann l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1670 0 0 {name=l181 lab=vinn}
C {lab_pin.sym} 680 1700 0 0 {name=l182 lab=bsn}
C {lab_pin.sym} 720 1730 0 0 {name=l183 lab=ban}
C {lab_pin.sym} 720 1700 0 0 {name=l184 lab=vss}
T {half-size switch for a 125 fF half} 790 1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1900 0 0 {name=Minanp l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1930 0 0 {name=l187 lab=vinn}
C {lab_pin.sym} 680 1900 0 0 {name=l188 lab=ph1n}
C {lab_pin.sym} 720 1870 0 0 {name=l189 lab=ban}
C {lab_pin.sym} 720 1900 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1700 0 0 {name=Minbnn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 0 {name=l192 lab=vinn}
C {lab_pin.sym} 1080 1700 0 0 {name=l193 lab=bsn}
C {lab_pin.sym} 1120 1730 0 0 {name=l194 lab=bbn}
C {lab_pin.sym} 1120 1700 0 0 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1900 0 0 {name=Minbnp l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1930 0 0 {name=l197 lab=vinn}
C {lab_pin.sym} 1080 1900 0 0 {name=l198 lab=ph1n}
C {lab_pin.sym} 1120 1870 0 0 {name=l199 lab=bbn}
C {lab_pin.sym} 1120 1900 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=Mtopn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l202 lab=sumn}
C {lab_pin.sym} 1580 1400 0 0 {name=l203 lab=ph1e}
C {lab_pin.sym} 1620 1430 0 0 {name=l204 lab=vcmi}
C {lab_pin.sym} 1620 1400 0 0 {name=l205 lab=vss}
T {500 ohm at vcmi 0.4 V ss_cold: 0.25 ns on 500 fF} 1690 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=Mfbnn l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l208 lab=voutn}
C {lab_pin.sym} -20 2200 0 0 {name=l209 lab=ph2}
C {lab_pin.sym} 20 2230 0 0 {name=l210 lab=bfn}
C {lab_pin.sym} 20 2200 0 0 {name=l211 lab=vss}
T {ph2 feedback switch: 5 deg of loop phase at 200 MHz, 0.6 V, ss_cold} 90 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mfbnp l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l214 lab=voutn}
C {lab_pin.sym} -20 2400 0 0 {name=l215 lab=ph2n}
C {lab_pin.sym} 20 2370 0 0 {name=l216 lab=bfn}
C {lab_pin.sym} 20 2400 0 0 {name=l217 lab=voutn}
T {own n-well on the output: no body effect, about 3x the conductance at 0.6 V} 90 2350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2200 0 0 {name=Mrpban l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2230 0 0 {name=l220 lab=ban}
C {lab_pin.sym} 680 2200 0 0 {name=l221 lab=an_n}
C {lab_pin.sym} 720 2170 0 0 {name=l222 lab=vrefp}
C {lab_pin.sym} 720 2200 0 0 {name=l223 lab=vdd}
T {250 ohm at 0.85 V ss_cold: 30 ps on a half} 790 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=Mrnban l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l226 lab=ban}
C {lab_pin.sym} 680 2400 0 0 {name=l227 lab=ap}
C {lab_pin.sym} 720 2430 0 0 {name=l228 lab=vrefn}
C {lab_pin.sym} 720 2400 0 0 {name=l229 lab=vss}
T {230 ohm at 0.35 V ss_cold} 790 2350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2200 0 0 {name=Mrpbbn l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2230 0 0 {name=l232 lab=bbn}
C {lab_pin.sym} 1080 2200 0 0 {name=l233 lab=bn_n}
C {lab_pin.sym} 1120 2170 0 0 {name=l234 lab=vrefp}
C {lab_pin.sym} 1120 2200 0 0 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2400 0 0 {name=Mrnbbn l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l237 lab=bbn}
C {lab_pin.sym} 1080 2400 0 0 {name=l238 lab=bp}
C {lab_pin.sym} 1120 2430 0 0 {name=l239 lab=vrefn}
C {lab_pin.sym} 1120 2400 0 0 {name=l240 lab=vss}
C {capa.sym} 1600 1700 0 0 {name=Cwsumn m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1600 1670 0 0 {name=l242 lab=sumn}
C {lab_pin.sym} 1600 1730 0 0 {name=l243 lab=vss}
C {capa.sym} 1800 1700 0 0 {name=Cwbfn m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 1800 1670 0 0 {name=l245 lab=bfn}
C {lab_pin.sym} 1800 1730 0 0 {name=l246 lab=vss}
C {capa.sym} 1600 2000 0 0 {name=Cwban m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1600 1970 0 0 {name=l248 lab=ban}
C {lab_pin.sym} 1600 2030 0 0 {name=l249 lab=vss}
C {capa.sym} 1800 2000 0 0 {name=Cwbbn m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1800 1970 0 0 {name=l251 lab=bbn}
C {lab_pin.sym} 1800 2030 0 0 {name=l252 lab=vss}
C {capa.sym} 2000 1700 0 0 {name=Cwelln m=1 value=25f lvs_ignore=open}
C {lab_pin.sym} 2000 1670 0 0 {name=l254 lab=voutn}
C {lab_pin.sym} 2000 1730 0 0 {name=l255 lab=vss}
T {wire and n-well loads are estimates and drop out of LVS (lvs_ignore=open)} 1600 2600 0 0 0.3 0.3 {}
