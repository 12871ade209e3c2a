* cromdac trip: comparator trip points over two ramps of 40 decisions

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vss vss 0 0
vrp vrp 0 0.85
rrp vrp vrefp 5
vrn vrn 0 0.35
rrn vrn vrefn 5

* Comparator clock through an inv_8, the cell that drives clkc in the logic. A source edge
* straight on the comparators left some mismatch samples stuck on a tiny timestep.
vp1e p1es 0 pulse({vdd} 0 11.6n 100p 100p 13.3n 25n)
rp1e p1es p1e 50
xclkc clkc p1e vdd vss sg13g2_inv_8

* input ramps in 3 mV steps over the trip window, changed while the comparators are reset.
* The lower ramp starts 10 steps along, so the two comparators never sit near their trip points
* in the same cycle.
vramph ramph 0 pwl(
+ 0 0.0665 26.0n 0.0665 26.1n 0.0695 51.0n 0.0695 51.1n 0.0725 76.0n 0.0725 76.1n 0.0755 101.0n 0.0755 101.1n 0.0785 126.0n 0.0785 126.1n 0.0815
+ 151.0n 0.0815 151.1n 0.0845 176.0n 0.0845 176.1n 0.0875 201.0n 0.0875 201.1n 0.0905 226.0n 0.0905 226.1n 0.0935 251.0n 0.0935 251.1n 0.0965 276.0n 0.0965 276.1n 0.0995
+ 301.0n 0.0995 301.1n 0.1025 326.0n 0.1025 326.1n 0.1055 351.0n 0.1055 351.1n 0.1085 376.0n 0.1085 376.1n 0.1115 401.0n 0.1115 401.1n 0.1145 426.0n 0.1145 426.1n 0.1175
+ 451.0n 0.1175 451.1n 0.1205 476.0n 0.1205 476.1n 0.1235 501.0n 0.1235 501.1n 0.1265 526.0n 0.1265 526.1n 0.1295 551.0n 0.1295 551.1n 0.1325 576.0n 0.1325 576.1n 0.1355
+ 601.0n 0.1355 601.1n 0.1385 626.0n 0.1385 626.1n 0.1415 651.0n 0.1415 651.1n 0.1445 676.0n 0.1445 676.1n 0.1475 701.0n 0.1475 701.1n 0.1505 726.0n 0.1505 726.1n 0.1535
+ 751.0n 0.1535 751.1n 0.1565 776.0n 0.1565 776.1n 0.1595 801.0n 0.1595 801.1n 0.1625 826.0n 0.1625 826.1n 0.1655 851.0n 0.1655 851.1n 0.1685 876.0n 0.1685 876.1n 0.1715
+ 901.0n 0.1715 901.1n 0.1745 926.0n 0.1745 926.1n 0.1775 951.0n 0.1775 951.1n 0.1805 976.0n 0.1805 976.1n 0.1835
+ )
vrampl rampl 0 pwl(
+ 0 -0.1535 26.0n -0.1535 26.1n -0.1505 51.0n -0.1505 51.1n -0.1475 76.0n -0.1475 76.1n -0.1445 101.0n -0.1445 101.1n -0.1415 126.0n -0.1415 126.1n -0.1385
+ 151.0n -0.1385 151.1n -0.1355 176.0n -0.1355 176.1n -0.1325 201.0n -0.1325 201.1n -0.1295 226.0n -0.1295 226.1n -0.1265 251.0n -0.1265 251.1n -0.1235 276.0n -0.1235 276.1n -0.1205
+ 301.0n -0.1205 301.1n -0.1175 326.0n -0.1175 326.1n -0.1145 351.0n -0.1145 351.1n -0.1115 376.0n -0.1115 376.1n -0.1085 401.0n -0.1085 401.1n -0.1055 426.0n -0.1055 426.1n -0.1025
+ 451.0n -0.1025 451.1n -0.0995 476.0n -0.0995 476.1n -0.0965 501.0n -0.0965 501.1n -0.0935 526.0n -0.0935 526.1n -0.0905 551.0n -0.0905 551.1n -0.0875 576.0n -0.0875 576.1n -0.0845
+ 601.0n -0.0845 601.1n -0.0815 626.0n -0.0815 626.1n -0.0785 651.0n -0.0785 651.1n -0.0755 676.0n -0.0755 676.1n -0.0725 701.0n -0.0725 701.1n -0.0695 726.0n -0.0695 726.1n -0.0665
+ 751.0n -0.0665 751.1n -0.1835 776.0n -0.1835 776.1n -0.1805 801.0n -0.1805 801.1n -0.1775 826.0n -0.1775 826.1n -0.1745 851.0n -0.1745 851.1n -0.1715 876.0n -0.1715 876.1n -0.1685
+ 901.0n -0.1685 901.1n -0.1655 926.0n -0.1655 926.1n -0.1625 951.0n -0.1625 951.1n -0.1595 976.0n -0.1595 976.1n -0.1565
+ )
ehp ehp 0 vol='0.6 + v(ramph)/2'
ehn ehn 0 vol='0.6 - v(ramph)/2'
elp elp 0 vol='0.6 + v(rampl)/2'
eln eln 0 vol='0.6 - v(rampl)/2'
rhp ehp inhp 50
rhn ehn inhn 50
rlp elp inlp 50
rln eln inln 50

* sub-ADC
xladder vrefp vrefn th tl vss vdd vss ladder
xcomph vdd vss inhp inhn th tl clkc hp hn comp
xcompl vdd vss inlp inln tl th clkc lp ln comp

* wire loads as in the stage, outputs with 5 fF more for two valid-gate inputs
cth th vss 10f
ctl tl vss 10f
cclk clkc vss 15f
chp hp vss 9f
chn hn vss 9f
clp lp vss 9f
cln ln vss 9f

* Some mismatch samples stop on a tiny timestep at a decision unless reltol is 5e-4 or less.
.option method=gear reltol=5e-4
.control
save v(inhp) v(inhn) v(inlp) v(inln) v(hp) v(hn) v(lp) v(ln)
* Steps of more than 2 ns into a clock edge leave some mismatch samples stuck on a tiny
* timestep at that edge, so the step is capped.
tran 25n 1000n 20n 2n
linearize
let vh = v(inhp) - v(inhn)
let vl = v(inlp) - v(inln)
let hp = v(hp)
let hn = v(hn)
let lp = v(lp)
let ln = v(ln)
set wr_vecnames
set wr_singlescale
wrdata trip.dat vh hp hn vl lp ln
.endc
.end
