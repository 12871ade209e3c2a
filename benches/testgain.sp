* testgain: stage in test mode at the 1 MHz test clock, calibration positions then forced codes
.include spice/cromdac.spice
.include benches/nextstage.spice

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrp vrp_src 0 0.85
rrp vrp_src vrefp 5
vrn vrn_src 0 0.35
rrn vrn_src vrefn 5
vcms vcm_src 0 0.6
rcm vcm_src vcm 5
vnext vddn 0 {vdd}

* test clock: the 40 MHz phases stretched to a 1 us period
* The phases start high, so the operating point is solved in p1 with the summing nodes held at
* vcmi. Solved with every phase low, the slow corner found no operating point.
vp1e p1e_src 0 pulse({vdd} 0 463.9n 0.1n 0.1n 535.9n 1u)
vp1 p1_src 0 pulse({vdd} 0 475.9n 0.1n 0.1n 523.9n 1u)
vp2 p2_src 0 pulse(0 {vdd} 500n 0.1n 0.1n 475.8n 1u)
vp2e p2e_src 0 pulse(0 {vdd} 500n 0.1n 0.1n 463.8n 1u)
rp1e p1e_src p1e 50
rp1 p1_src p1 50
rp2 p2_src p2 50
rp2e p2e_src p2e 50

* test mode on, codes forced
vhigh high 0 {vdd}
rtm high tm_en 50
rts1 tsel1_src tsel1 50
rts0 tsel0_src tsel0 50
rfen fen_src fen 50
rfup fup_src fup 50
rfdn fdn_src fdn 50

* Calibration positions during the first two cycles: 01 (vrefp on tp, vrefn on tn), 11 (swapped)
* and 10 (vcm on both), 600 ns each, then the residue from 1.8 us. The buffers are read at the end
* of each position.
vtsel1 tsel1_src 0 pwl(0 0 600n 0 600.1n {vdd} 1800n {vdd} 1800.1n 0)
vtsel0 tsel0_src 0 pwl(0 {vdd} 1200n {vdd} 1200.1n 0)

* Codes and inputs change 100 ns into p2, where neither the stage nor its force latch samples.
* Two cycles decided by the comparators (fen low, -0.5 and +0.5 V) cover the calibration
* positions, then forced +1 and -1 at 0.45 and 0.5 V alternate in sign, so each residue sign gets a
* two-point slope with every pin at least 200 mV from the output common mode. Mismatch moves that
* common mode by up to 80 mV from vcm (sample 7 at tt), and with 150 mV a pin of the 0.4 V reading
* fell inside the buffers' hand-over window.
vfen fen_src 0 pwl(0 0 1600n 0 1600.1n {vdd})
vfup fup_src 0 pwl(0 0 600n 0 600.1n {vdd} 2600n {vdd} 2600.1n 0 3600n 0 3600.1n {vdd} 4600n {vdd}
+ 4600.1n 0)
vfdn fdn_src 0 pwl(0 {vdd} 600n {vdd} 600.1n 0 2600n 0 2600.1n {vdd} 3600n {vdd} 3600.1n 0 4600n 0
+ 4600.1n {vdd})
vinp_src vinp_src 0 pwl(0 0.35 600n 0.35 600.1n 0.85 1600n 0.85 1600.1n 0.825 2600n 0.825 2600.1n 0.375
+ 3600n 0.375 3600.1n 0.85 4600n 0.85 4600.1n 0.35)
vinn_src vinn_src 0 pwl(0 0.85 600n 0.85 600.1n 0.35 1600n 0.35 1600.1n 0.375 2600n 0.375 2600.1n 0.825
+ 3600n 0.825 3600.1n 0.35 4600n 0.35 4600.1n 0.85)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm p1 p1e p2 tm_en tsel1 tsel0 fen fup fdn voutp voutn dh dl tp tn 0 0 cromdac
xnext vddn 0 voutp voutn vrefp vrefn vcm p2 p2e p1 nextstage

* pins and the controller's inputs
ctp tp 0 10p
ctn tn 0 10p
cdh dh 0 10f
cdl dl 0 10f

* Bench-only 1 Tohm from every node to ground: the copy's plates float while its reference
* switches are open.
.option method=gear reltol=1e-4 rshunt=1e12

* The CMFB's capacitors start with their settled charge (vcm - vcmb): the transient's operating
* point holds cmc at the replica level and both outputs at vcm. Holding cmc alone left the outputs
* up to 170 mV off under mismatch, still drifting during the readings. The first operating point
* gives the replica level and needs the hints, without which ngspice fell back to a transient
* operating point that can leave the comparators and latches anywhere. The pins are hinted at the
* levels of position 01, which the buffers see at time zero: without them mismatch sample 27 found
* no operating point at all once the buffer's top sources were widened.
.param cmc_start=0.5
.nodeset v(xdut.cmc)={cmc_start} v(voutp)=0.6 v(voutn)=0.6 v(tp)=0.85 v(tn)=0.35
.ic v(xdut.cmc)={cmc_start} v(voutp)=0.6 v(voutn)=0.6
* The boot capacitors hold the charge of the last low ph1, and the decks start in p1 with the
* input near 0.6 V, so their top plates and the switch gates start about 0.8 vdd above it. The
* values are plain numbers, since ngspice refuses an expression on a node two levels down, and
* the next low ph1 recharges each capacitor to the corner's supply.
.ic v(xdut.xbootp.top)=1.55 v(xdut.bsp)=1.55 v(xdut.xbootp.bot)=0.6
.ic v(xdut.xbootn.top)=1.55 v(xdut.bsn)=1.55 v(xdut.xbootn.bot)=0.6

.save v(xdut.vcmb) v(p1e) v(p2e) v(tsel1) v(tsel0) v(fen) v(fup) v(fdn) v(vinp) v(vinn) v(tp) v(tn) v(voutp) v(voutn) i(vsup) v(vsup)
.tran 10n 6u

.control
op
let cmc_start = v(xdut.vcmb)
set cmc_start = "$&cmc_start"
alterparam cmc_start = $cmc_start
reset
run
set wr_singlescale
set wr_vecnames
wrdata testgain.dat v(p1e) v(p2e) v(tsel1) v(tsel0) v(fen) v(fup) v(fdn) v(vinp) v(vinn) v(tp) v(tn) v(voutp) v(voutn)

* supply power in test mode, for the datasheet
let supply_power = -i(vsup)*v(vsup)
meas tran testmode_w avg supply_power from=1u to=6u
let testmode_mw = 1000*testmode_w
echo "testmode_mw = $&testmode_mw"
.endc
.end
