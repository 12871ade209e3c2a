* next-stage copy: the load that the residue drives

* Runs in the opposite phase of the stage under test. Its own OTA is left out, so the copy's
* outputs sit on vcm during its amplifying phase; its summing nodes sump and sumn and the
* bottom plates xmdac.bfp ... xmdac.bbn are what the benches judge.
.subckt nextstage vdd vss vinp vinn vrefp vrefn vcm p1 p1e p2
xbias vdd vss vss vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xmdac vdd vss vinp vinn vrefp vrefn vcmi sump sumn vcm vcm
+ ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n mdac
xladder vrefp vrefn th tl vss ladder
xcomph vdd vss vinp vinn th tl clkc hp hn comp
xcompl vdd vss vinp vinn tl th clkc lp ln comp
xlogic vdd vss p1 p1e p2 vss vss vss hp hn lp ln
+ ph1 ph1n ph1e ph1en ph2 ph2n clkc ap ap_n an an_n bp bp_n bn bn_n dh dl logic

* wires from the stage output to the copy
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
cw_sump sump vss 8f
cw_sumn sumn vss 8f
.ends nextstage
