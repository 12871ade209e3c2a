* cromdac cmstar bench: the cmc that puts the output common mode on VCM, against the replica's vcmb
.include build/xschem/bias.spice

* supply, references, input at zero
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrp vrefp 0 0.85
vrn vrefn 0 0.35
vcms vcm 0 0.6
vinp vinp 0 0.6
vinn vinn 0 0.6

* p2 state, code 0
vph2 ph2 0 {vdd}
vph2n ph2n 0 0
vph1 ph1 0 0
vph1n ph1n 0 {vdd}
vph1e ph1e 0 0
vph1en ph1en 0 {vdd}
vap ap 0 {vdd}
vapn ap_n 0 0
van an 0 0
vann an_n 0 {vdd}
vbp bp 0 0
vbpn bp_n 0 {vdd}
vbn bn 0 {vdd}
vbnn bn_n 0 0
vtm tm_en 0 0

xbias vdd 0 tm_en 0 0 vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xcore vdd 0 vinp vinn vrefp vrefn vcmi vcm vcmb vbn vbnc vbp vbpc sump sumn voutp voutn
+ voutp voutn cmc cmc ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n bsp bsn 0 0 core
vbsp bsp 0 0
vbsn bsn 0 0

* Bench-only DC feedback in place of the capacitors: the summing nodes sit at vcmi, and ten
* times the differential output closes the loop around the OTA, so that a mismatch sample
* keeps its outputs together, within a tenth of its input offset, instead of at the rails.
bsump sump 0 v = v(vcmi) + 5 * (v(voutp) - v(voutn))
bsumn sumn 0 v = v(vcmi) - 5 * (v(voutp) - v(voutn))

* cmc sits at vcmb plus a trim that the search below sets. A bench-only loop in the circuit
* would find it in one operating point, but together with the differential loop it keeps the
* search from converging on some mismatch samples at ss_cold.
vtrim trim 0 0
bcmc cmc 0 v = v(vcmb) + v(trim)

* Bench-only 1 Tohm from every node to ground: the p1 equaliser's inner nodes float in p2.
.option reltol=1e-5 rshunt=1e12
.save v(voutp) v(voutn) v(vcm) v(vcmb) v(cmc)

.control
* Newton search on the trim until the output common mode is within 10 uV of VCM, and at most
* 8 steps. The slope comes from a 1 mV step, and the scalars travel as variables, since every
* operating point starts a new plot.
op
let error = (v(voutp) + v(voutn)) / 2 - v(vcm)
set error = "$&error"
alter vtrim dc = 0.001
op
let slope = ((v(voutp) + v(voutn)) / 2 - v(vcm) - $error) / 0.001
set slope = "$&slope"
if $slope > -1
  echo "cmstar: common-mode gain $slope, not a working second stage"
  quit 1
end
set trim = 0
repeat 8
  if abs($error) < 10e-6
    break
  end
  let trimmed = $trim - $error / $slope
  set trim = "$&trimmed"
  alter vtrim dc = $trim
  op
  let error = (v(voutp) + v(voutn)) / 2 - v(vcm)
  set error = "$&error"
end
let swing = v(voutp) - v(voutn)
let step = v(cmc) - v(vcmb)
if abs($error) > 0.1e-3
  echo "cmstar: search ended $error V from VCM"
  quit 1
end
if abs(swing) > 2e-3
  echo "cmstar: differential output $&swing V at zero residue"
  quit 1
end
if abs(step) > 0.25
  echo "cmstar: cmc $&step V from vcmb"
  quit 1
end
let offset = 1000 * step
echo "offset_mv = $&offset"
let vcmb_mv = 1000 * v(vcmb)
echo "vcmb_mv = $&vcmb_mv"
.endc
.end
