.include benches/nextstage.spice
* Leaves outside the core come from their own netlists where a configuration does not list them
.include build/xschem/bias.spice
.include build/xschem/ladder.spice
.include build/xschem/comp.spice
.include build/xschem/tmux.spice
.include build/xschem/boot.spice

* The phase sources start in the p2 state, so the operating point and the AC runs see p2.
* A short transient from the same sources switches through p1 and p2 first, and the levels
* that it settles to are given to the bench-only DC paths of the floating nodes.
.param tper={25n*(1+half)} thalf={tper/2}
.csparam tsettle = {3*tper+thalf-1n}

* supply, references, input at zero
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrp vrp_src 0 0.85
rrp vrp_src vrefp 5
vrn vrn_src 0 0.35
rrn vrn_src vrefn 5
vcms vcm_src 0 0.6
rcm vcm_src vcm 5
rinp vcm_src vinp 50
rinn vcm_src vinn 50

* phases at the stage's rate, starting 0.1 ns into p2
vph2 ph2_src 0 pulse({vdd} 0 {thalf-0.7n} 100p 100p {thalf+0.5n} {tper})
vph2n ph2n_src 0 pulse(0 {vdd} {thalf-0.7n} 100p 100p {thalf+0.5n} {tper})
vph1 ph1_src 0 pulse(0 {vdd} {thalf-0.1n} 100p 100p {thalf-0.6n} {tper})
vph1n ph1n_src 0 pulse({vdd} 0 {thalf-0.1n} 100p 100p {thalf-0.6n} {tper})
vph1e ph1e_src 0 pulse(0 {vdd} {thalf-0.1n} 100p 100p {thalf-0.9n} {tper})
vph1en ph1en_src 0 pulse({vdd} 0 {thalf-0.1n} 100p 100p {thalf-0.9n} {tper})
vp2e p2e_src 0 pulse({vdd} 0 {thalf-1n} 100p 100p {thalf+0.8n} {tper})
vlow low 0 0
vhigh high 0 {vdd}
vhalf half 0 {half*vdd}
rph2 ph2_src ph2 50
rph2n ph2n_src ph2n 50
rph1 ph1_src ph1 50
rph1n ph1n_src ph1n 50
rph1e ph1e_src ph1e 50
rph1en ph1en_src ph1en 50
rp2e p2e_src p2e 50

* code 0: half a to VREFP and half b to VREFN on the positive side, during p2 only
rap ph2_src ap 50
rapn ph2n_src ap_n 50
ran low an 50
rann high an_n 50
rbp low bp 50
rbpn high bp_n 50
rbn ph2_src bn 50
rbnn ph2n_src bn_n 50
rtm low tm_en 50

* stage under test
xbias vdd 0 tm_en low half vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xcore vdd 0 vinp vinn vrefp vrefn vcmi vcm vcmb vbn vbnc vbp vbpc sump sumn oap oan voutp voutn
+ cmc cmcf ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n bsp bsn low half core
xbootp vdd 0 vinp ph1 ph1n bsp boot
xbootn vdd 0 vinn ph1 ph1n bsn boot
xtmux vdd 0 voutp voutn vrefp vrefn vcm tm_en low low bufp bufn tmux
xnext vdd 0 voutp voutn vrefp vrefn vcm ph2 p2e ph1 nextstage

* wire loads outside the core, as in the stage
cw_voutp voutp 0 20f
cw_voutn voutn 0 20f
cw_cmc cmc 0 5f
cw_vcmi vcmi 0 10f
cw_bufp bufp 0 10f
cw_bufn bufn 0 10f

* Tian probes: differential between the OTA and the mdac outputs, common mode between cmfb and cmc
vpp voutp oap dc 0 ac 1
vpn voutn oan dc 0 ac 1 180
ipp 0 voutp dc 0 ac 0
ipn 0 voutn dc 0 ac 0 180
vpc cmc cmcf dc 0 ac 0
ipc 0 cmc dc 0 ac 0

* Bench-only DC paths for the floating nodes. Gate tunnelling of the input pair and the
* loads leaks tens of pA, which would move a 1 Tohm node by volts, so these are 100 Mohm
* and 10 Mohm; their corners lie below the first point of each sweep.
rdc_sump sump level_sump 100meg noisy=0
rdc_sumn sumn level_sumn 100meg noisy=0
rdc_cmc cmcf level_cmc 10meg noisy=0
vlevel_sump level_sump 0 0.35
vlevel_sumn level_sumn 0 0.35
vlevel_cmc level_cmc 0 0.6

.option method=gear reltol=1e-3
.save v(sump) v(sumn) v(cmcf) v(voutp) v(voutn) v(oap) v(oan) v(cmc) v(vcm) v(vcmi) v(vcmb)
.save i(vpp) i(vpn) i(vpc)

.control
* Starting levels from operating points: the summing nodes at vcmi, and cmc where the CMFB
* will settle. With cmc on vcmb the output lands off VCM by the replica's error, and the CMFB
* divides that by one plus the common-mode gain, found here from a 2 mV step of cmc.
op
let start_sum = v(vcmi)
let start_cmc = v(vcmb)
set start_sum = "$&start_sum"
set start_cmc = "$&start_cmc"
alter vlevel_sump dc = $start_sum
alter vlevel_sumn dc = $start_sum
alter vlevel_cmc dc = $start_cmc
op
let offset = (v(voutp) + v(voutn)) / 2 - v(vcm)
set offset = "$&offset"
alter vlevel_cmc dc = $start_cmc + 0.002
op
let gain = (v(vcm) - (v(voutp) + v(voutn)) / 2 + $offset) / 0.002
set cm_gain = "$&gain"
let start_cmc = $start_cmc + $offset / (1 + gain)
alter vlevel_cmc dc = start_cmc

* switched transient, three cycles, levels taken late in the last p2
tran 1n $&tsettle
meas tran level_sump find v(sump) at=$&tsettle
meas tran level_sumn find v(sumn) at=$&tsettle
meas tran level_cmc find v(cmcf) at=$&tsettle
meas tran settled_outp find v(voutp) at=$&tsettle
meas tran settled_outn find v(voutn) at=$&tsettle
let settled_ocm = (settled_outp + settled_outn) / 2
set settled_ocm = "$&settled_ocm"
alter vlevel_sump dc = level_sump
alter vlevel_sumn dc = level_sumn
alter vlevel_cmc dc = level_cmc
set level_cmc = "$&level_cmc"

* In p2 the sense capacitors hold the output common mode that p1 left, and cmc follows it. With
* cmc pinned instead, the common-mode gain turns the last mV of cmc into tens of mV at the output,
* so cmc is trimmed until the static output common mode is the transient's. The steps use the
* gain of the first operating point, which at ff and 105 C is about a third of the local slope,
* so each step overshoots and six are taken.
repeat 6
  op
  let trimmed = $level_cmc + ((v(voutp) + v(voutn)) / 2 - $settled_ocm) / $cm_gain
  set level_cmc = "$&trimmed"
  alter vlevel_cmc dc = $level_cmc
end

* static p2 operating point and its output common mode
op
let ocm_mv = 1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))
echo "ocm_mv = $&ocm_mv"
if abs(ocm_mv) > 20
  echo "loop: output common mode more than 20 mV from VCM, no loop figures"
  quit 1
end

set wr_singlescale
set wr_vecnames

* Return ratio from the two injections (Middlebrook): T = -(v + i) / (1 + v + i), where v is the
* load-side probe node under voltage injection and i the current returned through the probe's
* voltage source under current injection. It is positive and real at DC for negative feedback.

* differential loop, voltage then current injection
ac dec 20 10k 10g
* The differential loop takes half the difference of the two sides, because the drawn core is
* not exactly symmetric and a differential injection also moves the output common mode, which
* is the common-mode loop's and would swamp a one-sided reading at low frequency.
let v_injected = (v(voutp) - v(voutn)) / 2
set voltage_plot = $curplot
let ota = (v(oap) - v(oan)) / (v(sumn) - v(sump))
wrdata loop_ota.dat ota
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 20 10k 10g
let i_injected = -(i(vpp) - i(vpn)) / 2
let sum = i_injected + {$voltage_plot}.v_injected
let tdm = -sum / (1 + sum)
wrdata loop_dm.dat tdm

* common-mode loop
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpc[acmag] = 1
ac dec 20 1meg 10g
let v_injected = v(cmc)
set voltage_plot = $curplot
alter @vpc[acmag] = 0
alter @ipc[acmag] = 1
ac dec 20 1meg 10g
let i_injected = -i(vpc)
let sum = i_injected + {$voltage_plot}.v_injected
let tcm = -sum / (1 + sum)
wrdata loop_cm.dat tcm
.endc
