v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_vrefp lab=vrefp}
C {ipin.sym} -400 -380 0 0 {name=p_vrefn lab=vrefn}
C {opin.sym} -400 -360 0 0 {name=p_th lab=th}
C {opin.sym} -400 -340 0 0 {name=p_tl lab=tl}
C {iopin.sym} -400 -320 0 0 {name=p_vss lab=vss}
C {iopin.sym} -600 -320 0 0 {name=p_vdd lab=vdd}
C {ipin.sym} -600 -300 0 0 {name=p_pd lab=pd}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=vrefp}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=r1}
T {1.5 kohm unit, 8 units: 40 uA at 0.5 V} 90 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l16 lab=r1}
C {lab_pin.sym} 200 30 0 0 {name=l17 lab=r2}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=r2}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=th}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=R4 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l22 lab=th}
C {lab_pin.sym} 600 30 0 0 {name=l23 lab=r3}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=R5 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=r3}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=tl}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=R6 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l28 lab=tl}
C {lab_pin.sym} 1000 30 0 0 {name=l29 lab=r4}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R7 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=r4}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=r5}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=R8 w=0.5e-6 l=106e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l34 lab=r5}
C {lab_pin.sym} 1400 30 0 0 {name=l35 lab=rb}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cdth model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=th}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=vss}
T {1.2 pF: the kick of four reference gates moves the trip points by under 4 mV} 90 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cdtl model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l41 lab=tl}
C {lab_pin.sym} 200 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Msw l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l101 lab=rb}
C {lab_pin.sym} 380 400 0 1 {name=l102 lab=pdn}
C {lab_pin.sym} 420 430 0 0 {name=l103 lab=vrefn}
C {lab_pin.sym} 420 400 0 0 {name=l104 lab=vss}
T {ladder switch, open in power-down: in series with 12 kohm it moves th - tl by 0.7 mV at tt and 1.4 mV at ss_cold} 440 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l105 lab=pdn}
C {lab_pin.sym} 580 400 0 1 {name=l106 lab=pd}
C {lab_pin.sym} 620 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l108 lab=vss}
T {pd inverter} 640 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 780 400 0 1 {name=l110 lab=pd}
C {lab_pin.sym} 820 430 0 0 {name=l111 lab=pdn}
C {lab_pin.sym} 820 400 0 0 {name=l112 lab=vdd}
T {pd inverter} 840 440 0 0 0.25 0.25 {}
