.include spice/cromdac.spice
.include benches/nextstage.spice
.include benches/settle_sources.spice

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vnext vnext 0 {vdd}
rnext vnext vddn 1
vrp vrp_src 0 0.85
rrp vrp_src vrefp 5
vrn vrn_src 0 0.35
rrn vrn_src vrefn 5
vcms vcm_src 0 0.6
rcm vcm_src vcm 5

* phases and input through 50 ohm
rp1e p1e_src p1e 50
rp1 p1_src p1 50
rp2 p2_src p2 50
rp2e p2e_src p2e 50
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* test mode and force lines held low
vlow low 0 0
rtm low tm_en 50
rts1 low tsel1 50
rts0 low tsel0 50
rfen low fen 50
rfup low fup 50
rfdn low fdn 50

* modes: powered, and at 20 MS/s with half high
rpd low pd 50
vhalf half_src 0 {half*vdd}
rhalf half_src half 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 tm_en tsel1 tsel0 fen fup fdn voutp voutn dh dl tp tn pd half cromdac
xnext vddn 0 voutp voutn vrefp vrefn vcm p2 p2e p1 nextstage

* pins and the controller's inputs
ctp tp 0 10p
ctn tn 0 10p
cdh dh 0 10f
cdl dl 0 10f

* Bench-only 1 Tohm from every node to ground: the copy's plates float while its reference
* switches are open, and without a path the slow corners find no operating point.
.option method=gear reltol=1e-4 rshunt=1e12

* The CMFB's capacitors start with the charge that they hold after every p2 (VCM minus vcmb),
* so the judged conversions do not wait for the common-mode loop: the starting operating point
* holds the outputs at VCM and cmc at the replica level, and both are let go at t = 0.
.param cmc_start=0.5 ocm_start=0.6
.ic v(xdut.cmc)={cmc_start} v(voutp)={ocm_start} v(voutn)={ocm_start}
* The boot capacitors hold the charge of the last low ph1, and the decks start in p1 with the
* input near 0.6 V, so their top plates and the switch gates start about 0.8 vdd above it. The
* values are plain numbers, since ngspice refuses an expression on a node two levels down, and
* the next low ph1 recharges each capacitor to the corner's supply.
.ic v(xdut.xbootp.top)=1.55 v(xdut.bsp)=1.55 v(xdut.xbootp.bot)=0.6
.ic v(xdut.xbootn.top)=1.55 v(xdut.bsn)=1.55 v(xdut.xbootn.bot)=0.6

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(voutp) v(voutn)
.save v(xnext.sump) v(xnext.sumn)
.save v(xnext.xmdac.bfp) v(xnext.xmdac.bap) v(xnext.xmdac.bbp)
.save v(xnext.xmdac.bfn) v(xnext.xmdac.ban) v(xnext.xmdac.bbn)
.save i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src)
.save i(v.xnext.vladder) i(v.xnext.vcmsense) v(xdut.vcmb) v(xdut.cmc) v(vcm)
.tran 100p {tstop}

.control
* The levels come from the starting point of a one-step transient, whose .ic holds the floating
* nodes: a plain operating point of the whole stage does not converge at ff_cold.
tran 1p 1p
let cmc_start = v(xdut.vcmb)[0]
let ocm_start = v(vcm)[0]
set cmc_start = "$&cmc_start"
set ocm_start = "$&ocm_start"
alterparam cmc_start = $cmc_start
alterparam ocm_start = $ocm_start
reset
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(voutp) v(voutn) v(xnext.sump) v(xnext.sumn) v(xnext.xmdac.bfp) v(xnext.xmdac.bap) v(xnext.xmdac.bbp) v(xnext.xmdac.bfn) v(xnext.xmdac.ban) v(xnext.xmdac.bbn) i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src) i(v.xnext.vladder) i(v.xnext.vcmsense) v(xdut.cmc)
.endc
