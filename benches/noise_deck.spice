* ngspice has no periodic noise analysis and its devices are silent in transient, so the figure
* is an estimate: .noise of the stage held in p2 (output noise over the stage gain of 2) added
* in power to .noise of the p1 sampling network integrated over a wide band (its kT/C).
* The default solver is kept because KLU breaks .noise.
.include benches/nextstage.spice
* Leaves outside the core come from their own netlists where a configuration does not list them
.include build/xschem/bias.spice
.include build/xschem/ladder.spice
.include build/xschem/comp.spice
.include build/xschem/tmux.spice
.include build/xschem/boot.spice

* The phase sources start in the p2 state, so the operating point and the p2 .noise see p2.
* A short transient from the same sources gives the levels of the bench-only DC paths.
.param tper={25n*(1+half)} thalf={tper/2}
.csparam tsettle = {3*tper+thalf-1n}

* supply, references, input at zero; bench resistors are noiseless
vsup vsup 0 {vdd}
rsup vsup vdd 1 noisy=0
vrp vrp_src 0 0.85
rrp vrp_src vrefp 5 noisy=0
vrn vrn_src 0 0.35
rrn vrn_src vrefn 5 noisy=0
vcms vcm_src 0 0.6
rcm vcm_src vcm 5 noisy=0
rinp vcm_src vinp 50 noisy=0
rinn vcm_src vinn 50 noisy=0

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
rph2 ph2_src ph2 50 noisy=0
rph2n ph2n_src ph2n 50 noisy=0
rph1 ph1_src ph1 50 noisy=0
rph1n ph1n_src ph1n 50 noisy=0
rph1e ph1e_src ph1e 50 noisy=0
rph1en ph1en_src ph1en 50 noisy=0
rp2e p2e_src p2e 50 noisy=0

* code 0 during p2 only
rap ph2_src ap 50 noisy=0
rapn ph2n_src ap_n 50 noisy=0
ran low an 50 noisy=0
rann high an_n 50 noisy=0
rbp low bp 50 noisy=0
rbpn high bp_n 50 noisy=0
rbn ph2_src bn 50 noisy=0
rbnn ph2n_src bn_n 50 noisy=0
rtm low tm_en 50 noisy=0

* stage in p2 with its loads
xbias vdd 0 tm_en low half vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xcore vdd 0 vinp vinn vrefp vrefn vcmi vcm vcmb vbn vbnc vbp vbpc sump sumn voutp voutn voutp voutn
+ cmc cmc ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n bsp bsn low half core
xbootp vdd 0 vinp ph1 ph1n bsp boot
xbootn vdd 0 vinn ph1 ph1n bsn boot
xtmux vdd 0 voutp voutn vrefp vrefn vcm tm_en low low bufp bufn tmux
xnext vdd 0 voutp voutn vrefp vrefn vcm ph2 p2e ph1 nextstage
cw_voutp voutp 0 20f
cw_voutn voutn 0 20f
cw_vcmi vcmi 0 10f
cw_bufp bufp 0 10f
cw_bufn bufn 0 10f

* Bench-only DC paths, noiseless, sized as in the loop bench against gate leakage
rdc_sump sump level_sump 100meg noisy=0
rdc_sumn sumn level_sumn 100meg noisy=0
rdc_cmc cmc level_cmc 10meg noisy=0
vlevel_sump level_sump 0 0.35
vlevel_sumn level_sumn 0 0.35
vlevel_cmc level_cmc 0 0.6

* sampling network: a second mdac held in p1, top plates on the stage's vcmi
rsample_inp vcm_src sample_inp 50 noisy=0
rsample_inn vcm_src sample_inn 50 noisy=0
rsample_on high sample_on 50 noisy=0
rsample_off low sample_off 50 noisy=0
xsample vdd 0 sample_inp sample_inn vrefp vrefn vcmi sample_sump sample_sumn vcm vcm
+ sample_on sample_off sample_on sample_off sample_off sample_on
+ sample_off sample_on sample_off sample_on sample_off sample_on sample_off sample_on
+ sample_boot sample_boot mdac
* The boot cells hold the input switches' gates about 0.82 vdd above the input in p1 (boot.sch at
* tt, ss_cold, ff_cold and ss_hot); .noise has no charge on a boot capacitor, so a source stands in.
vsample_boot sample_boot_src 0 {0.6 + 0.82*vdd}
rsample_boot sample_boot_src sample_boot 50 noisy=0
cw_sample_sump sample_sump 0 8f
cw_sample_sumn sample_sumn 0 8f

* charge on Cf (4 units) and the two Cs halves (2 units each) over their sum, differential
bsampled sampled 0 v = 0.5*v(xsample.bfp) + 0.25*v(xsample.bap) + 0.25*v(xsample.bbp) - v(sample_sump)
+ - 0.5*v(xsample.bfn) - 0.25*v(xsample.ban) - 0.25*v(xsample.bbn) + v(sample_sumn)

* .noise needs an input source; this one is apart from the circuit, and its input-referred
* figure is not used
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

.option method=gear reltol=1e-3
.save v(sump) v(sumn) v(cmc) v(voutp) v(voutn) v(vcm) v(vcmi) v(vcmb) v(sampled)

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
meas tran level_cmc find v(cmc) at=$&tsettle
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
  echo "noise: output common mode more than 20 mV from VCM, no noise figure"
  quit 1
end

set wr_singlescale
set wr_vecnames

* .noise writes nothing under a .save list
save all

* The p2 spectrum starts at 10 kHz: below a few kHz the bench-only paths open the loop.
noise v(voutp, voutn) vnoise_in dec 20 10k 100g
setplot previous
wrdata noise_p2.dat onoise_spectrum

noise v(sampled) vnoise_in dec 20 10k 1t
setplot previous
wrdata noise_p1.dat onoise_spectrum
.endc
