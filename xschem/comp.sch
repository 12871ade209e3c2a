v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p_refp lab=refp}
C {ipin.sym} -400 -300 0 0 {name=p_refn lab=refn}
C {ipin.sym} -400 -280 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -260 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -240 0 0 {name=p_outn lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Minp l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l16 lab=x1}
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 20 630 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l19 lab=vss}
T {2.4 um2 a device: 2.5 mV sigma a pair, two pairs add} 90 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mrefn l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 280 600 0 0 {name=l23 lab=refn}
C {lab_pin.sym} 320 630 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 320 600 0 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mrefp l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 580 600 0 0 {name=l28 lab=refp}
C {lab_pin.sym} 620 630 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 620 600 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Minn l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 880 600 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 920 630 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 920 600 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 900 0 0 {name=Mtail l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 870 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 430 900 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 470 930 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 470 900 0 0 {name=l40 lab=vss}
T {decides in 0.37 ns at 10 mV overdrive, ss_hot} 540 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mln1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=oa}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=ob}
C {lab_pin.sym} 20 330 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 20 300 0 0 {name=l46 lab=vss}
T {latch offset is divided by the pair's gain during integration} 90 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mln2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l49 lab=ob}
C {lab_pin.sym} 880 300 0 0 {name=l50 lab=oa}
C {lab_pin.sym} 920 330 0 0 {name=l51 lab=x2}
C {lab_pin.sym} 920 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mlp1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l54 lab=oa}
C {lab_pin.sym} -20 0 0 0 {name=l55 lab=ob}
C {lab_pin.sym} 20 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mlp2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l59 lab=ob}
C {lab_pin.sym} 880 0 0 0 {name=l60 lab=oa}
C {lab_pin.sym} 920 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mrs1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l64 lab=oa}
C {lab_pin.sym} 280 0 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l67 lab=vdd}
T {reset all four nodes so no decision is remembered} 390 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mrs2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l70 lab=ob}
C {lab_pin.sym} 580 0 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mrs3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l75 lab=x1}
C {lab_pin.sym} 280 300 0 0 {name=l76 lab=clk}
C {lab_pin.sym} 320 270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mrs4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l80 lab=x2}
C {lab_pin.sym} 580 300 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 620 270 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l86 lab=oa}
C {lab_pin.sym} 1320 -30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l88 lab=vdd}
T {equal loads on oa and ob} 1390 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Mon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1280 200 0 0 {name=l92 lab=oa}
C {lab_pin.sym} 1320 230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mnp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l96 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=l97 lab=ob}
C {lab_pin.sym} 1620 -30 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 1580 200 0 0 {name=l102 lab=ob}
C {lab_pin.sym} 1620 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l104 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cwoa m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 570 0 0 {name=l106 lab=oa}
C {lab_pin.sym} 1300 630 0 0 {name=l107 lab=vss}
C {capa.sym} 1500 600 0 0 {name=Cwob m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 570 0 0 {name=l109 lab=ob}
C {lab_pin.sym} 1500 630 0 0 {name=l110 lab=vss}
C {capa.sym} 1700 600 0 0 {name=Cwx1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1700 570 0 0 {name=l112 lab=x1}
C {lab_pin.sym} 1700 630 0 0 {name=l113 lab=vss}
C {capa.sym} 1900 600 0 0 {name=Cwx2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1900 570 0 0 {name=l115 lab=x2}
C {lab_pin.sym} 1900 630 0 0 {name=l116 lab=vss}
