* next-stage copy: the load that the residue drives
* mdac is no listed cell once the core is drawn, so its own netlist comes in here
.include build/xschem/mdac.spice

* Runs in the opposite phase of the stage under test, from its own supply. Its own OTA is left
* out, so the copy's outputs sit on vcm during its amplifying phase; its summing nodes sump and
* sumn and the bottom plates xmdac.bfp ... xmdac.bbn are what the benches judge.
* The copy's decisions would act only after it has stopped sampling, so it carries no decode
* logic: its reference switches stay open, and only the phase drivers that its switches and
* comparators need are kept, the same cells as in the logic leaf.
* vladder and vcmsense carry the copy's reference and VCM currents, which the power figure
* takes out, since they are the load's and not the stage's.
.subckt nextstage vdd vss vinp vinn vrefp vrefn vcm p1 p1e p2
xbias vdd vss vss vss vss vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xmdac vdd vss vinp vinn vrefp vrefn vcmi sump sumn vcmc vcmc
+ ph1 ph1n ph1e ph1en ph2 ph2n vss vdd vss vdd vss vdd vss vdd bsp bsn mdac
xbootp vdd vss vinp ph1 ph1n bsp boot
xbootn vdd vss vinn ph1 ph1n bsn boot
vcmsense vcm vcmc 0
vladder vrefp ladp 0
xladder ladp vrefn th tl vss vdd vss ladder
xcomph vdd vss vinp vinn th tl clkc hp hn comp
xcompl vdd vss vinp vinn tl th clkc lp ln comp

* phase drivers, behind the logic leaf's power-down gates held open
xp1gate p1_gb vss p1 vdd vss sg13g2_nand2b_2
xp1g p1_g p1_gb vdd vss sg13g2_inv_8
xp1egate p1e_gb vss p1e vdd vss sg13g2_nand2b_1
xp1eg p1e_g p1e_gb vdd vss sg13g2_inv_2
xp2gate p2_gb vss p2 vdd vss sg13g2_nand2b_2
xp2g p2_g p2_gb vdd vss sg13g2_inv_8
xp1a p1_b p1_g vdd vss sg13g2_inv_4
xph1 ph1 p1_b vdd vss sg13g2_inv_16
xph1n ph1n p1_g vdd vss sg13g2_inv_16
xp1ea p1e_b p1e_g vdd vss sg13g2_inv_2
xph1e ph1e p1e_b vdd vss sg13g2_inv_4
xph1en ph1en p1e_g vdd vss sg13g2_inv_2
xclken clkc_en vss p1e vdd vss sg13g2_nor2_1
xclkgate clkc_b p1e_b clkc_en vdd vss sg13g2_nand2_2
xclkc clkc clkc_b vdd vss sg13g2_inv_8
xp2a p2_b p2_g vdd vss sg13g2_inv_4
xph2 ph2 p2_b vdd vss sg13g2_inv_16
xph2n ph2n p2_g vdd vss sg13g2_inv_16

* comparator outputs: the valid-gate inputs they would drive
chp hp vss 6f
chn hn vss 6f
clp lp vss 6f
cln ln vss 6f

* wires from the stage output to the copy, and the copy's own phase lines
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
cw_sump sump vss 8f
cw_sumn sumn vss 8f
cw_ph1 ph1 vss 30f
cw_ph1n ph1n vss 30f
cw_ph1e ph1e vss 20f
cw_ph1en ph1en vss 20f
cw_ph2 ph2 vss 30f
cw_ph2n ph2n vss 30f
cw_clkc clkc vss 15f
.ends nextstage
