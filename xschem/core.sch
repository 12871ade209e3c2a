v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: ota, cmfb and mdac as drawn in layout/core.tcl} -400 -560 0 0 0.4 0.4 {}
T {outp/voutp, outn/voutn and cmc/cmi are joined by the stage, so that a loop deck can break them} -400 -520 0 0 0.25 0.25 {}
T {half reaches no device: the OTA keeps its compensation at 20 MS/s, where the bias halves its currents} -400 -490 0 0 0.25 0.25 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vinp}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=vinn}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=vrefn}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vcm}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=vcmb}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=vbn}
C {ipin.sym} -400 -260 0 0 {name=p11 lab=vbnc}
C {ipin.sym} -400 -240 0 0 {name=p12 lab=vbp}
C {ipin.sym} -400 -220 0 0 {name=p13 lab=vbpc}
C {iopin.sym} -400 -200 0 0 {name=p14 lab=sump}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=sumn}
C {opin.sym} -400 -160 0 0 {name=p16 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p17 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p18 lab=voutp}
C {iopin.sym} -400 -100 0 0 {name=p19 lab=voutn}
C {ipin.sym} -400 -80 0 0 {name=p20 lab=cmi}
C {opin.sym} -400 -60 0 0 {name=p21 lab=cmc}
C {ipin.sym} -400 -40 0 0 {name=p22 lab=ph1}
C {ipin.sym} -400 -20 0 0 {name=p23 lab=ph1n}
C {ipin.sym} -400 0 0 0 {name=p24 lab=ph1e}
C {ipin.sym} -400 20 0 0 {name=p25 lab=ph1en}
C {ipin.sym} -400 40 0 0 {name=p26 lab=ph2}
C {ipin.sym} -400 60 0 0 {name=p27 lab=ph2n}
C {ipin.sym} -400 80 0 0 {name=p28 lab=ap}
C {ipin.sym} -400 100 0 0 {name=p29 lab=ap_n}
C {ipin.sym} -400 120 0 0 {name=p30 lab=an}
C {ipin.sym} -400 140 0 0 {name=p31 lab=an_n}
C {ipin.sym} -400 160 0 0 {name=p32 lab=bp}
C {ipin.sym} -400 180 0 0 {name=p33 lab=bp_n}
C {ipin.sym} -400 200 0 0 {name=p34 lab=bn}
C {ipin.sym} -400 220 0 0 {name=p35 lab=bn_n}
C {ipin.sym} -400 240 0 0 {name=p36 lab=bsp}
C {ipin.sym} -400 260 0 0 {name=p37 lab=bsn}
C {ipin.sym} -400 280 0 0 {name=p38 lab=pd}
C {ipin.sym} -400 300 0 0 {name=p39 lab=half}
C {ota.sym} 0 0 0 0 {name=xota embed=true}
[
v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -20 60 280 {}
T {@symname} -40 290 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
T {inp} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
T {inn} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=outp dir=out}
T {outp} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=outn dir=out}
T {outn} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=cmc dir=in}
T {cmc} -55 114 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vbn dir=in}
T {vbn} -55 134 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbnc dir=in}
T {vbnc} -55 154 0 0 0.15 0.15 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vbp dir=in}
T {vbp} -55 174 0 0 0.15 0.15 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vbpc dir=in}
T {vbpc} -55 194 0 0 0.15 0.15 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ph1 dir=in}
T {ph1} -55 214 0 0 0.15 0.15 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=ph1n dir=in}
T {ph1n} -55 234 0 0 0.15 0.15 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=pd dir=in}
T {pd} -55 254 0 0 0.15 0.15 {}
]
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -80 60 0 0 {name=l4 sig_type=std_logic lab=sump}
C {lab_pin.sym} -80 80 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -80 100 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=cmi}
C {lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 160 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -80 180 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 200 0 0 {name=l11 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -80 220 0 0 {name=l12 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -80 240 0 0 {name=l13 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} -80 260 0 0 {name=l13a sig_type=std_logic lab=pd}
C {cmfb.sym} 700 0 0 0 {name=xcmfb embed=true}
[
v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -20 60 220 {}
T {@symname} -40 230 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outp dir=in}
T {outp} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outn dir=in}
T {outn} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcm dir=in}
T {vcm} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vcmb dir=in}
T {vcmb} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=cmc dir=out}
T {cmc} -55 114 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ph1 dir=in}
T {ph1} -55 134 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ph1n dir=in}
T {ph1n} -55 154 0 0 0.15 0.15 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ph2 dir=in}
T {ph2} -55 174 0 0 0.15 0.15 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ph2n dir=in}
T {ph2n} -55 194 0 0 0.15 0.15 {}
]
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 20 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 40 0 0 {name=l16 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 620 60 0 0 {name=l17 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 620 80 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 100 0 0 {name=l19 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 620 120 0 0 {name=l20 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 620 140 0 0 {name=l21 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 620 160 0 0 {name=l22 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 620 180 0 0 {name=l23 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=ph2n}
C {mdac.sym} 1400 0 0 0 {name=xmdac embed=true}
[
v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -20 60 540 {}
T {@symname} -40 550 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vinp dir=in}
T {vinp} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vinn dir=in}
T {vinn} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vrefp dir=in}
T {vrefp} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vrefn dir=in}
T {vrefn} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vcmi dir=in}
T {vcmi} -55 114 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sump dir=inout}
T {sump} -55 134 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sumn dir=inout}
T {sumn} -55 154 0 0 0.15 0.15 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=voutp dir=inout}
T {voutp} -55 174 0 0 0.15 0.15 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=voutn dir=inout}
T {voutn} -55 194 0 0 0.15 0.15 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ph1 dir=in}
T {ph1} -55 214 0 0 0.15 0.15 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=ph1n dir=in}
T {ph1n} -55 234 0 0 0.15 0.15 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=ph1e dir=in}
T {ph1e} -55 254 0 0 0.15 0.15 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=ph1en dir=in}
T {ph1en} -55 274 0 0 0.15 0.15 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=ph2 dir=in}
T {ph2} -55 294 0 0 0.15 0.15 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=ph2n dir=in}
T {ph2n} -55 314 0 0 0.15 0.15 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=ap dir=in}
T {ap} -55 334 0 0 0.15 0.15 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=ap_n dir=in}
T {ap_n} -55 354 0 0 0.15 0.15 {}
L 7 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=an dir=in}
T {an} -55 374 0 0 0.15 0.15 {}
L 7 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=an_n dir=in}
T {an_n} -55 394 0 0 0.15 0.15 {}
L 7 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=bp dir=in}
T {bp} -55 414 0 0 0.15 0.15 {}
L 7 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=bp_n dir=in}
T {bp_n} -55 434 0 0 0.15 0.15 {}
L 7 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=bn dir=in}
T {bn} -55 454 0 0 0.15 0.15 {}
L 7 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=bn_n dir=in}
T {bn_n} -55 474 0 0 0.15 0.15 {}
L 7 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=bsp dir=in}
T {bsp} -55 494 0 0 0.15 0.15 {}
L 7 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=bsn dir=in}
T {bsn} -55 514 0 0 0.15 0.15 {}
]
C {lab_pin.sym} 1320 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 20 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 40 0 0 {name=l27 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1320 60 0 0 {name=l28 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1320 80 0 0 {name=l29 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1320 100 0 0 {name=l30 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1320 120 0 0 {name=l31 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1320 140 0 0 {name=l32 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1320 160 0 0 {name=l33 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1320 180 0 0 {name=l34 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1320 200 0 0 {name=l35 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1320 220 0 0 {name=l36 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1320 240 0 0 {name=l37 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 1320 260 0 0 {name=l38 sig_type=std_logic lab=ph1e}
C {lab_pin.sym} 1320 280 0 0 {name=l39 sig_type=std_logic lab=ph1en}
C {lab_pin.sym} 1320 300 0 0 {name=l40 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1320 320 0 0 {name=l41 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} 1320 340 0 0 {name=l42 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1320 360 0 0 {name=l43 sig_type=std_logic lab=ap_n}
C {lab_pin.sym} 1320 380 0 0 {name=l44 sig_type=std_logic lab=an}
C {lab_pin.sym} 1320 400 0 0 {name=l45 sig_type=std_logic lab=an_n}
C {lab_pin.sym} 1320 420 0 0 {name=l46 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1320 440 0 0 {name=l47 sig_type=std_logic lab=bp_n}
C {lab_pin.sym} 1320 460 0 0 {name=l48 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1320 480 0 0 {name=l49 sig_type=std_logic lab=bn_n}
C {lab_pin.sym} 1320 500 0 0 {name=l49b sig_type=std_logic lab=bsp}
C {lab_pin.sym} 1320 520 0 0 {name=l49c sig_type=std_logic lab=bsn}
