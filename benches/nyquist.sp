* cromdac nyquist bench: a -1 dBFS sine at 17.5 MHz, sampled while it moves, judged on the copy
.include benches/stage_fixture.spice
.include benches/nyquist_sources.spice

* modes: powered, at 40 MS/s
vpd pd_src 0 0
vhalf half_src 0 0

* The input is judged at its source, ahead of the 50 ohm: the comparators kick back onto the pins
* right at the sampling edge, and the fitted delay takes up the source's RC lag.
.save v(vinp_src) v(vinn_src) v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(vsup)
.save v(voutp) v(voutn) v(xnext.sump) v(xnext.sumn)
.save v(xnext.xmdac.bfp) v(xnext.xmdac.bap) v(xnext.xmdac.bbp)
.save v(xnext.xmdac.bfn) v(xnext.xmdac.ban) v(xnext.xmdac.bbn)
.save v(xdut.vcmb) v(vcm)
.tran 100p {tstop}

.control
* starting levels as in the stage bench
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
wrdata nyquist.dat v(vinp_src) v(vinn_src) v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(vsup) v(voutp) v(voutn) v(xnext.sump) v(xnext.sumn) v(xnext.xmdac.bfp) v(xnext.xmdac.bap) v(xnext.xmdac.bbp) v(xnext.xmdac.bfn) v(xnext.xmdac.ban) v(xnext.xmdac.bbn)
.endc
.end
