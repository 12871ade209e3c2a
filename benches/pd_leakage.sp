* cromdac pd_leakage bench: supply and reference current of the bias and the ladder with pd high
.include build/xschem/bias.spice
.include build/xschem/ladder.spice

* bias and ladder supplies apart, references through their 5 ohm
vbias vdd_bias 0 {vdd}
vlad vdd_ladder 0 {vdd}
vrp vrp_src 0 0.85
rrp vrp_src vrefp 5
vrn vrn_src 0 0.35
rrn vrn_src vrefn 5

* pd high, half and tm_en low
vpd pd_src 0 {vdd}
rpd pd_src pd 50
rhalf 0 half 50
rtm 0 tm_en 50

xbias vdd_bias 0 tm_en pd half vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xladder vrefp vrefn th tl 0 vdd_ladder pd ladder

* the lines' loads in the stage, as wire loads
cvcmi vcmi 0 10f
cth th 0 10f
ctl tl 0 10f

.option reltol=1e-4
.save i(vbias) i(vlad) i(vrp) i(vrn) v(vbn) v(vbp) v(vcmi) v(vcmb)

.control
* The clamps set every line, so the operating point is well defined; the currents are still
* read at the end of a short transient, because a floating node would only show there.
op
tran 20n 2u
meas tran bias_supply find i(vbias) at=2u
meas tran ladder_supply find i(vlad) at=2u
meas tran ladder_refp find i(vrp) at=2u
meas tran ladder_refn find i(vrn) at=2u
* Each pin's current as delivered by its source; the leakage from vrefp through the open ladder
* returns into vrefn, and the total adds the magnitudes, so that it never cancels.
let bias_na = -1e9 * bias_supply
let ladder_vdd_na = -1e9 * ladder_supply
let refp_na = -1e9 * ladder_refp
let refn_na = -1e9 * ladder_refn
let total_na = abs(bias_na) + abs(ladder_vdd_na) + abs(refp_na) + abs(refn_na)
echo "bias_na = $&bias_na"
echo "ladder_vdd_na = $&ladder_vdd_na"
echo "refp_na = $&refp_na"
echo "refn_na = $&refn_na"
echo "total_na = $&total_na"
.endc
.end
