.include benches/stage_fixture.spice
.include benches/stage_sources.spice

* modes: powered, and at 20 MS/s with half high
vpd pd_src 0 0
vhalf half_src 0 {half*vdd}

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(voutp) v(voutn)
.save v(xnext.sump) v(xnext.sumn)
.save v(xnext.xmdac.bfp) v(xnext.xmdac.bap) v(xnext.xmdac.bbp)
.save v(xnext.xmdac.bfn) v(xnext.xmdac.ban) v(xnext.xmdac.bbn)
.save i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src)
.save i(v.xnext.vladder) i(v.xnext.vcmsense) v(xdut.vcmb) v(xdut.cmc) v(vcm)
.tran 100p {tstop}

.control
* The levels come from the starting point of a one-step transient, whose .ic holds the floating
* nodes: a plain operating point of the whole stage does not converge at ff_cold.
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
wrdata stage.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(voutp) v(voutn) v(xnext.sump) v(xnext.sumn) v(xnext.xmdac.bfp) v(xnext.xmdac.bap) v(xnext.xmdac.bbp) v(xnext.xmdac.bfn) v(xnext.xmdac.ban) v(xnext.xmdac.bbn) i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src) i(v.xnext.vladder) i(v.xnext.vcmsense) v(xdut.cmc) v(xdut.vcmb)
.endc
