v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -400 -340 0 0 {name=p_p1e lab=p1e}
C {ipin.sym} -400 -320 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -400 -300 0 0 {name=p_fen lab=fen}
C {ipin.sym} -400 -280 0 0 {name=p_fup lab=fup}
C {ipin.sym} -400 -260 0 0 {name=p_fdn lab=fdn}
C {ipin.sym} -400 -240 0 0 {name=p_hp lab=hp}
C {ipin.sym} -400 -220 0 0 {name=p_hn lab=hn}
C {ipin.sym} -400 -200 0 0 {name=p_lp lab=lp}
C {ipin.sym} -400 -180 0 0 {name=p_ln lab=ln}
C {opin.sym} -400 -160 0 0 {name=p_ph1 lab=ph1}
C {opin.sym} -400 -140 0 0 {name=p_ph1n lab=ph1n}
C {opin.sym} -400 -120 0 0 {name=p_ph1e lab=ph1e}
C {opin.sym} -400 -100 0 0 {name=p_ph1en lab=ph1en}
C {opin.sym} -400 -80 0 0 {name=p_ph2 lab=ph2}
C {opin.sym} -400 -60 0 0 {name=p_ph2n lab=ph2n}
C {opin.sym} -400 -40 0 0 {name=p_clkc lab=clkc}
C {opin.sym} -400 -20 0 0 {name=p_ap lab=ap}
C {opin.sym} -400 0 0 0 {name=p_ap_n lab=ap_n}
C {opin.sym} -400 20 0 0 {name=p_an lab=an}
C {opin.sym} -400 40 0 0 {name=p_an_n lab=an_n}
C {opin.sym} -400 60 0 0 {name=p_bp lab=bp}
C {opin.sym} -400 80 0 0 {name=p_bp_n lab=bp_n}
C {opin.sym} -400 100 0 0 {name=p_bn lab=bn}
C {opin.sym} -400 120 0 0 {name=p_bn_n lab=bn_n}
C {opin.sym} -400 140 0 0 {name=p_dh lab=dh}
C {opin.sym} -400 160 0 0 {name=p_dl lab=dl}
C {ipin.sym} -600 160 0 0 {name=p_pd lab=pd}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 0 0 0 {name=xp1a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l36 lab=p1_g}
C {lab_pin.sym} 40 0 0 0 {name=l37 lab=p1_b}
T {phase and complement one stage apart, both after ph1e falls} 90 -50 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 400 0 0 0 {name=xph1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l40 lab=p1_b}
C {lab_pin.sym} 440 0 0 0 {name=l41 lab=ph1}
T {ph1, ph1n: 80 um of input switches} 490 -50 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 800 0 0 0 {name=xph1n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 0 0 0 {name=l44 lab=p1_g}
C {lab_pin.sym} 840 0 0 0 {name=l45 lab=ph1n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 0 0 0 {name=xp1ea VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l47 lab=p1e_g}
C {lab_pin.sym} 1240 0 0 0 {name=l48 lab=p1e_b}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 0 0 0 {name=xph1e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 0 0 0 {name=l50 lab=p1e_b}
C {lab_pin.sym} 1640 0 0 0 {name=l51 lab=ph1e}
T {ph1e: 16 um of top-plate switches} 1690 -50 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 0 0 0 {name=xph1en VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 0 0 0 {name=l54 lab=p1e_g}
C {lab_pin.sym} 2040 0 0 0 {name=l55 lab=ph1en}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2400 0 0 0 {name=xclkc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 0 0 0 {name=l57 lab=clkc_b}
C {lab_pin.sym} 2440 0 0 0 {name=l58 lab=clkc}
T {clkc rises after ph1e has fallen, so the top plates are open before the comparators kick the input; clkc_b is ph1e while p1e is low, and high in power-down} 2490 -50 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2800 0 0 0 {name=xp2a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2760 0 0 0 {name=l61 lab=p2_g}
C {lab_pin.sym} 2840 0 0 0 {name=l62 lab=p2_b}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 300 0 0 {name=xph2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l64 lab=p2_b}
C {lab_pin.sym} 40 300 0 0 {name=l65 lab=ph2}
T {ph2, ph2n: 120 um of feedback switches} 90 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 400 300 0 0 {name=xph2n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 300 0 0 {name=l68 lab=p2_g}
C {lab_pin.sym} 440 300 0 0 {name=l69 lab=ph2n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 300 0 0 {name=xp2l VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 300 0 0 {name=l71 lab=p2_b}
C {lab_pin.sym} 840 300 0 0 {name=l72 lab=p2_l}
T {light copy of p2 for the select latch and dh, dl} 890 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 300 0 0 {name=xfen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 320 0 0 {name=l75 lab=fen}
C {lab_pin.sym} 1110 280 0 0 {name=l76 lab=p1_g}
C {lab_pin.sym} 1290 280 0 0 {name=l77 lab=fen_r}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1600 300 0 0 {name=xfup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 320 0 0 {name=l79 lab=fup}
C {lab_pin.sym} 1510 280 0 0 {name=l80 lab=p1_g}
C {lab_pin.sym} 1690 280 0 0 {name=l81 lab=fup_r}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2000 300 0 0 {name=xfdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1910 320 0 0 {name=l83 lab=fdn}
C {lab_pin.sym} 1910 280 0 0 {name=l84 lab=p1_g}
C {lab_pin.sym} 2090 280 0 0 {name=l85 lab=fdn_r}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 300 0 0 {name=xfenn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 300 0 0 {name=l87 lab=fen_r}
C {lab_pin.sym} 2440 300 0 0 {name=l88 lab=fen_n}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 2800 300 0 0 {name=xfu VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 280 0 0 {name=l90 lab=fdn_r}
C {lab_pin.sym} 2740 320 0 0 {name=l91 lab=fup_r}
C {lab_pin.sym} 2860 300 0 0 {name=l92 lab=f_up}
T {fup and fdn together force 0} 2890 250 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 600 0 0 {name=xfd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 580 0 0 {name=l95 lab=fup_r}
C {lab_pin.sym} -60 620 0 0 {name=l96 lab=fdn_r}
C {lab_pin.sym} 60 600 0 0 {name=l97 lab=f_dn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=xfz VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 580 0 0 {name=l99 lab=f_up}
C {lab_pin.sym} 340 620 0 0 {name=l100 lab=f_dn}
C {lab_pin.sym} 460 600 0 0 {name=l101 lab=f_zero}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 800 600 0 0 {name=xhup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 580 0 0 {name=l103 lab=hn}
C {lab_pin.sym} 740 620 0 0 {name=l104 lab=hp}
C {lab_pin.sym} 860 600 0 0 {name=l105 lab=h_up}
T {a pair passing mid-rail together is held off at the NOR input} 890 550 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1200 600 0 0 {name=xhdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 580 0 0 {name=l108 lab=hp}
C {lab_pin.sym} 1140 620 0 0 {name=l109 lab=hn}
C {lab_pin.sym} 1260 600 0 0 {name=l110 lab=h_dn}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1600 600 0 0 {name=xlup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 580 0 0 {name=l112 lab=ln}
C {lab_pin.sym} 1540 620 0 0 {name=l113 lab=lp}
C {lab_pin.sym} 1660 600 0 0 {name=l114 lab=l_up}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 2000 600 0 0 {name=xldn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 580 0 0 {name=l116 lab=lp}
C {lab_pin.sym} 1940 620 0 0 {name=l117 lab=ln}
C {lab_pin.sym} 2060 600 0 0 {name=l118 lab=l_dn}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 600 0 0 {name=xczero VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 580 0 0 {name=l120 lab=h_dn}
C {lab_pin.sym} 2340 620 0 0 {name=l121 lab=l_up}
C {lab_pin.sym} 2460 600 0 0 {name=l122 lab=c_zero}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 2800 600 0 0 {name=xcdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 580 0 0 {name=l124 lab=h_up}
C {lab_pin.sym} 2740 620 0 0 {name=l125 lab=l_dn}
C {lab_pin.sym} 2860 600 0 0 {name=l126 lab=c_dn}
T {-1 only while H is not above} 2890 550 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 900 0 0 {name=xrup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 840 0 0 {name=l129 lab=fen_r}
C {lab_pin.sym} -80 880 0 0 {name=l130 lab=f_up}
C {lab_pin.sym} -80 920 0 0 {name=l131 lab=fen_n}
C {lab_pin.sym} -80 960 0 0 {name=l132 lab=h_up}
C {lab_pin.sym} 80 900 0 0 {name=l133 lab=r_up_n}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 400 900 0 0 {name=xrzero VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 320 840 0 0 {name=l135 lab=fen_r}
C {lab_pin.sym} 320 880 0 0 {name=l136 lab=f_zero}
C {lab_pin.sym} 320 920 0 0 {name=l137 lab=fen_n}
C {lab_pin.sym} 320 960 0 0 {name=l138 lab=c_zero}
C {lab_pin.sym} 480 900 0 0 {name=l139 lab=r_zero_n}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 800 900 0 0 {name=xrdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 840 0 0 {name=l141 lab=fen_r}
C {lab_pin.sym} 720 880 0 0 {name=l142 lab=f_dn}
C {lab_pin.sym} 720 920 0 0 {name=l143 lab=fen_n}
C {lab_pin.sym} 720 960 0 0 {name=l144 lab=c_dn}
C {lab_pin.sym} 880 900 0 0 {name=l145 lab=r_dn_n}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1200 900 0 0 {name=xsetup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 860 0 0 {name=l147 lab=r_up_n}
C {lab_pin.sym} 1140 900 0 0 {name=l148 lab=s_zero}
C {lab_pin.sym} 1140 940 0 0 {name=l149 lab=an}
C {lab_pin.sym} 1260 900 0 0 {name=l150 lab=set_up}
T {a code sets only while the other two are clear, and holds itself until p2 falls} 1290 850 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1600 900 0 0 {name=xholdup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1520 860 0 0 {name=l153 lab=bp}
C {lab_pin.sym} 1520 900 0 0 {name=l154 lab=set_up}
C {lab_pin.sym} 1520 940 0 0 {name=l155 lab=p2_l}
C {lab_pin.sym} 1680 900 0 0 {name=l156 lab=bp_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 900 0 0 {name=xoutup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 900 0 0 {name=l158 lab=bp_n}
C {lab_pin.sym} 2040 900 0 0 {name=l159 lab=bp}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2400 900 0 0 {name=xsetzero VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 860 0 0 {name=l161 lab=r_zero_n}
C {lab_pin.sym} 2340 900 0 0 {name=l162 lab=bp}
C {lab_pin.sym} 2340 940 0 0 {name=l163 lab=an}
C {lab_pin.sym} 2460 900 0 0 {name=l164 lab=set_zero}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2800 900 0 0 {name=xholdzero VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2720 860 0 0 {name=l166 lab=s_zero}
C {lab_pin.sym} 2720 900 0 0 {name=l167 lab=set_zero}
C {lab_pin.sym} 2720 940 0 0 {name=l168 lab=p2_l}
C {lab_pin.sym} 2880 900 0 0 {name=l169 lab=s_zero_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1200 0 0 {name=xoutzero VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1200 0 0 {name=l171 lab=s_zero_n}
C {lab_pin.sym} 40 1200 0 0 {name=l172 lab=s_zero}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 400 1200 0 0 {name=xsetdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 1160 0 0 {name=l174 lab=r_dn_n}
C {lab_pin.sym} 340 1200 0 0 {name=l175 lab=bp}
C {lab_pin.sym} 340 1240 0 0 {name=l176 lab=s_zero}
C {lab_pin.sym} 460 1200 0 0 {name=l177 lab=set_dn}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 800 1200 0 0 {name=xholddn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 1160 0 0 {name=l179 lab=an}
C {lab_pin.sym} 720 1200 0 0 {name=l180 lab=set_dn}
C {lab_pin.sym} 720 1240 0 0 {name=l181 lab=p2_l}
C {lab_pin.sym} 880 1200 0 0 {name=l182 lab=an_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 1200 0 0 {name=xoutdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1200 0 0 {name=l184 lab=an_n}
C {lab_pin.sym} 1240 1200 0 0 {name=l185 lab=an}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1200 0 0 {name=xap VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 1180 0 0 {name=l187 lab=bp_n}
C {lab_pin.sym} 1540 1220 0 0 {name=l188 lab=s_zero_n}
C {lab_pin.sym} 1660 1200 0 0 {name=l189 lab=ap}
T {each line drives one 12 um NMOS or 20 um PMOS a side} 1690 1150 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 1200 0 0 {name=xapn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 1180 0 0 {name=l192 lab=bp}
C {lab_pin.sym} 1940 1220 0 0 {name=l193 lab=s_zero}
C {lab_pin.sym} 2060 1200 0 0 {name=l194 lab=ap_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 1200 0 0 {name=xbn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 1180 0 0 {name=l196 lab=s_zero_n}
C {lab_pin.sym} 2340 1220 0 0 {name=l197 lab=an_n}
C {lab_pin.sym} 2460 1200 0 0 {name=l198 lab=bn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 1200 0 0 {name=xbnn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 1180 0 0 {name=l200 lab=s_zero}
C {lab_pin.sym} 2740 1220 0 0 {name=l201 lab=an}
C {lab_pin.sym} 2860 1200 0 0 {name=l202 lab=bn_n}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 1500 0 0 {name=xdh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1520 0 0 {name=l204 lab=h_up}
C {lab_pin.sym} -90 1480 0 0 {name=l205 lab=p2_l}
C {lab_pin.sym} 90 1480 0 0 {name=l206 lab=dh}
T {dh and dl show the comparators even when forced} 90 1450 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 1500 0 0 {name=xdl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 1520 0 0 {name=l209 lab=l_up}
C {lab_pin.sym} 310 1480 0 0 {name=l210 lab=p2_l}
C {lab_pin.sym} 490 1480 0 0 {name=l211 lab=dl}
T {power-down gate: each phase is taken low at the entry while pd is high} -90 -370 0 0 0.25 0.25 {}
T {With pd high every switch of the stage rests open and the comparators rest in reset (clkc low), so nothing toggles behind the entry gates while p1, p1e and p2 keep running. With ph1 low the boot drivers hold the switch gates at vss and their capacitors at vdd, their own state between samples, so no node sits above the supply. A pd edge inside a phase only shortens that phase, so the phases never overlap on the way in or out. The entry gates add the same two stages to every phase, and the next-stage copy's drivers carry the same gates.} -90 -520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2b_2.sym} 0 -300 0 0 {name=xp1gate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -320 0 0 {name=l300 lab=pd}
C {lab_pin.sym} -60 -280 0 0 {name=l301 lab=p1}
C {lab_pin.sym} 60 -300 0 0 {name=l302 lab=p1_gb}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 -300 0 0 {name=xp1g VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -300 0 0 {name=l303 lab=p1_gb}
C {lab_pin.sym} 440 -300 0 0 {name=l304 lab=p1_g}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 800 -300 0 0 {name=xp1egate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -320 0 0 {name=l305 lab=pd}
C {lab_pin.sym} 740 -280 0 0 {name=l306 lab=p1e}
C {lab_pin.sym} 860 -300 0 0 {name=l307 lab=p1e_gb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 -300 0 0 {name=xp1eg VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -300 0 0 {name=l308 lab=p1e_gb}
C {lab_pin.sym} 1240 -300 0 0 {name=l309 lab=p1e_g}
C {sg13g2_stdcells/sg13g2_nand2b_2.sym} 1600 -300 0 0 {name=xp2gate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 -320 0 0 {name=l310 lab=pd}
C {lab_pin.sym} 1540 -280 0 0 {name=l311 lab=p2}
C {lab_pin.sym} 1660 -300 0 0 {name=l312 lab=p2_gb}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2000 -300 0 0 {name=xp2g VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 -300 0 0 {name=l313 lab=p2_gb}
C {lab_pin.sym} 2040 -300 0 0 {name=l314 lab=p2_g}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 -300 0 0 {name=xclken VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 -320 0 0 {name=l315 lab=pd}
C {lab_pin.sym} 2340 -280 0 0 {name=l316 lab=p1e}
C {lab_pin.sym} 2460 -300 0 0 {name=l317 lab=clkc_en}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2800 -300 0 0 {name=xclkgate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2740 -320 0 0 {name=l318 lab=p1e_b}
C {lab_pin.sym} 2740 -280 0 0 {name=l319 lab=clkc_en}
C {lab_pin.sym} 2860 -300 0 0 {name=l320 lab=clkc_b}
T {clkc_en comes straight from p1e and pd, so it is low before pd falls inside p1, and the comparators see no clock pulse while p1e_b is still high from power-down} 2490 -370 0 0 0.25 0.25 {}
