* cromdac select: one-hot reference selection from forced and marginal decisions
* mdac is no listed cell once the core is drawn, so its own netlist comes in here
.include build/xschem/mdac.spice

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vss vss 0 0
vrp vrp 0 0.85
rrp vrp vrefp 5
vrn vrn 0 0.35
rrn vrn vrefn 5
vcm vcms 0 0.6
rinp vcms vinp 50
rinn vcms vinn 50
vci vcis 0 0.4
rci vcis vcmi 5

* phases
vp1 p1s 0 pulse(0 {vdd} 0 100p 100p 11.8n 25n)
vp1e p1es 0 pulse(0 {vdd} 0 100p 100p 11.5n 25n)
vp2 p2s 0 pulse(0 {vdd} 12.5n 100p 100p 11.8n 25n)
rp1 p1s p1 50
rp1e p1es p1e 50
rp2 p2s p2 50

* comparator outputs, cycle by cycle:
*    0 +1
*    1 0
*    2 -1
*    3 H at mid-rail until 14 ns, then +1
*    4 H both high until 13 ns, L at mid-rail until 15 ns, then 0
*    5 H never resolves, L below: -1
*    6 neither resolves: no code
*    7 forced +1 over a -1 decision, force lines turn to -1 inside p2
*    8 forced -1 over a +1 decision, fup joins inside p2
*    9 both force lines: 0, fen falls inside p2
*   10 +1 decided late, at 17 ns
*   11 -1, then L flips for 1 ns inside p2
*   12 +1
vhp hps 0 pwl(
+ 0n 0 11.9n 0 12n {vdd} 25.1n {vdd} 25.2n 0 86.9n 0 87n {vdd/2} 89n {vdd/2}
+ 89.1n {vdd} 100.1n {vdd} 100.2n 0 111.9n 0 112n {vdd} 113n {vdd} 113.1n 0 136.9n 0
+ 137n {vdd/2} 150.1n {vdd/2} 150.2n 0 161.9n 0 162n {vdd/2} 175.1n {vdd/2} 175.2n 0 211.9n 0
+ 212n {vdd} 225.1n {vdd} 225.2n 0 236.9n 0 237n {vdd} 250.1n {vdd} 250.2n 0 267n 0
+ 267.1n {vdd} 275.1n {vdd} 275.2n 0 311.9n 0 312n {vdd} 325.1n {vdd} 325.2n 0
+ )
rhp hps hp 50
vhn hns 0 pwl(
+ 0n 0 36.9n 0 37n {vdd} 50.1n {vdd} 50.2n 0 61.9n 0 62n {vdd} 75.1n {vdd}
+ 75.2n 0 86.9n 0 87n {vdd/2} 89n {vdd/2} 89.1n 0 111.9n 0 112n {vdd} 125.1n {vdd}
+ 125.2n 0 136.9n 0 137n {vdd/2} 150.1n {vdd/2} 150.2n 0 161.9n 0 162n {vdd/2} 175.1n {vdd/2}
+ 175.2n 0 186.9n 0 187n {vdd} 200.1n {vdd} 200.2n 0 286.9n 0 287n {vdd} 300.1n {vdd}
+ 300.2n 0
+ )
rhn hns hn 50
vlp lps 0 pwl(
+ 0n 0 11.9n 0 12n {vdd} 25.1n {vdd} 25.2n 0 36.9n 0 37n {vdd} 50.1n {vdd}
+ 50.2n 0 86.9n 0 87n {vdd} 100.1n {vdd} 100.2n 0 111.9n 0 112n {vdd/2} 115n {vdd/2}
+ 115.1n {vdd} 125.1n {vdd} 125.2n 0 161.9n 0 162n {vdd/2} 175.1n {vdd/2} 175.2n 0 211.9n 0
+ 212n {vdd} 225.1n {vdd} 225.2n 0 236.9n 0 237n {vdd} 250.1n {vdd} 250.2n 0 267n 0
+ 267.1n {vdd} 275.1n {vdd} 275.2n 0 291n 0 291.1n {vdd} 292n {vdd} 292.1n 0 311.9n 0
+ 312n {vdd} 325.1n {vdd} 325.2n 0
+ )
rlp lps lp 50
vln lns 0 pwl(
+ 0n 0 61.9n 0 62n {vdd} 75.1n {vdd} 75.2n 0 111.9n 0 112n {vdd/2} 115n {vdd/2}
+ 115.1n 0 136.9n 0 137n {vdd} 150.1n {vdd} 150.2n 0 161.9n 0 162n {vdd/2} 175.1n {vdd/2}
+ 175.2n 0 186.9n 0 187n {vdd} 200.1n {vdd} 200.2n 0 286.9n 0 287n {vdd} 291n {vdd}
+ 291.1n 0 292n 0 292.1n {vdd} 300.1n {vdd} 300.2n 0
+ )
rln lns ln 50
vfen fens 0 pwl(
+ 0n 0 176n 0 176.1n {vdd} 241n {vdd} 241.1n 0
+ )
rfen fens fen 50
vfup fups 0 pwl(
+ 0n 0 176n 0 176.1n {vdd} 191n {vdd} 191.1n 0 216n 0 216.1n {vdd} 255n {vdd}
+ 255.1n 0
+ )
rfup fups fup 50
vfdn fdns 0 pwl(
+ 0n 0 191n 0 191.1n {vdd} 216n {vdd} 216.1n 0 225n 0 225.1n {vdd} 255n {vdd}
+ 255.1n 0
+ )
rfdn fdns fdn 50

* logic driving the switches of an mdac
xlogic vdd vss p1 p1e p2 fen fup fdn hp hn lp ln
+ ph1 ph1n ph1e ph1en ph2 ph2n clkc ap ap_n an an_n bp bp_n bn bn_n dh dl vss logic
xmdac vdd vss vinp vinn vrefp vrefn vcmi sump sumn voutp voutn
+ ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n bsp bsn mdac
xbootp vdd vss vinp ph1 ph1n bsp boot
xbootn vdd vss vinn ph1 ph1n bsn boot
vout vouts 0 0.6
routp vouts voutp 50
routn vouts voutn 50

* no OTA here, so the top plates get a DC path of their own
rdcp sump vcmi 1g
rdcn sumn vcmi 1g

* stage wire loads
cw_ph1 ph1 vss 30f
cw_ph1n ph1n vss 30f
cw_ph1e ph1e vss 20f
cw_ph1en ph1en vss 20f
cw_ph2 ph2 vss 30f
cw_ph2n ph2n vss 30f
cw_ap ap vss 8f
cw_apn ap_n vss 8f
cw_an an vss 8f
cw_ann an_n vss 8f
cw_bp bp vss 8f
cw_bpn bp_n vss 8f
cw_bn bn vss 8f
cw_bnn bn_n vss 8f

.option method=gear
.control
save v(ph1) v(ph2) v(fen) v(fup) v(fdn) v(hp) v(hn) v(lp) v(ln)
+ v(ap) v(ap_n) v(an) v(an_n) v(bp) v(bp_n) v(bn) v(bn_n)
tran 0.5n 325n
let ph1 = v(ph1)
let ph2 = v(ph2)
let fen = v(fen)
let fup = v(fup)
let fdn = v(fdn)
let hp = v(hp)
let hn = v(hn)
let lp = v(lp)
let ln = v(ln)
let ap = v(ap)
let ap_n = v(ap_n)
let an = v(an)
let an_n = v(an_n)
let bp = v(bp)
let bp_n = v(bp_n)
let bn = v(bn)
let bn_n = v(bn_n)
set wr_vecnames
set wr_singlescale
wrdata select.dat ph1 ph2 fen fup fdn hp hn lp ln ap ap_n an an_n bp bp_n bn bn_n
.endc
.end
