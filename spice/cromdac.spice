* cromdac: 1.5-bit MDAC front stage, leaves from build/xschem

.subckt cromdac vdd vss vinp vinn vrefp vrefn vcm p1 p1e p2 tm_en tsel1 tsel0 fen fup fdn
+ voutp voutn dh dl tp tn pd half

* bias
xbias vdd vss tm_en pd half vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias

* drawn core: amplifier, common-mode feedback, capacitor array and switches
xcore vdd vss vinp vinn vrefp vrefn vcmi vcm vcmb vbn vbnc vbp vbpc sump sumn voutp voutn
+ voutp voutn cmc cmc ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n bsp bsn pd half core

* bootstrapped gates of the input switches, one driver a side
xbootp vdd vss vinp ph1 ph1n bsp boot
xbootn vdd vss vinn ph1 ph1n bsn boot

* sub-ADC
xladder vrefp vrefn th tl vss vdd pd ladder
xcomph vdd vss vinp vinn th tl clkc hp hn comp
xcompl vdd vss vinp vinn tl th clkc lp ln comp
xlogic vdd vss p1 p1e p2 fen fup fdn hp hn lp ln
+ ph1 ph1n ph1e ph1en ph2 ph2n clkc ap ap_n an an_n bp bp_n bn bn_n dh dl pd logic

* test path
xtmux vdd vss voutp voutn vrefp vrefn vcm tm_en tsel1 tsel0 bufp bufn tmux
xtbufp vdd vss bufp tp tbn tbp tm_en tp tbuf
xtbufn vdd vss bufn tn tbn tbp tm_en tn tbuf

* wire loads between leaves, estimated from the floorplan
cw_voutp voutp vss 20f
cw_voutn voutn vss 20f
cw_vcmi vcmi vss 10f
cw_th th vss 10f
cw_tl tl vss 10f
cw_hp hp vss 4f
cw_hn hn vss 4f
cw_lp lp vss 4f
cw_ln ln vss 4f
cw_clkc clkc vss 15f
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
cw_bufp bufp vss 10f
cw_bufn bufn vss 10f
cw_bsp bsp vss 15f
cw_bsn bsn vss 15f
.ends cromdac
