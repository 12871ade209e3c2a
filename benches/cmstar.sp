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

xbias vdd 0 tm_en vcmi vbn vbnc vbp vbpc vcmb tbn tbp bias
xcore vdd 0 vinp vinn vrefp vrefn vcmi vcm vcmb vbn vbnc vbp vbpc sump sumn voutp voutn
+ voutp voutn cmc cmc ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n core

* Bench-only DC feedback in place of the capacitors: the summing nodes sit at vcmi, and
* ten times their outputs' error closes the differential loop around the OTA, so that a
* mismatch sample keeps its outputs apart by v(vres), within a tenth of its input offset,
* instead of at the rails.
vres vres 0 0
bsump sump 0 v = v(vcmi) + 5 * (v(voutp) - v(voutn) - v(vres))
bsumn sumn 0 v = v(vcmi) - 5 * (v(voutp) - v(voutn) - v(vres))

* Bench-only common-mode loop: cmc moves from vcmb with 1000 times the output common mode's
* error, bounded to 0.3 V either way so that the operating point search stays near the rails'
* inside. Its residual error is the OTA's cmc* - vcmb over 1000 times the second stage's gain.
bcmc cmc 0 v = v(vcmb) + 0.3 * tanh(1e3 * ((v(voutp) + v(voutn)) / 2 - v(vcm)) / 0.3)

.option reltol=1e-5
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(sump)=0.34 v(sumn)=0.34
.save v(voutp) v(voutn) v(vcm) v(vcmb) v(cmc)

.control
rusage time
foreach residue 0 0.5
  alter vres dc = $residue
  op
  let error = (v(voutp) + v(voutn)) / 2 - v(vcm)
  let swing = v(voutp) - v(voutn) - $residue
  let step = v(cmc) - v(vcmb)
  if abs(error) > 0.1e-3
    echo "cmstar: output common mode $&error V from VCM"
    quit 1
  end
  if abs(swing) > 2e-3
    echo "cmstar: differential output $&swing V from its target"
    quit 1
  end
  if abs(step) > 0.25
    echo "cmstar: cmc $&step V from vcmb, at the bench loop's bound"
    quit 1
  end
  let offset = 1000 * step
  if $residue = 0
    echo "offset_mv = $&offset"
    let vcmb_mv = 1000 * v(vcmb)
    echo "vcmb_mv = $&vcmb_mv"
  else
    echo "full_scale_offset_mv = $&offset"
  end
end
rusage time
.endc
.end
