* cromdac rate bench: stage power at 40 MS/s and at 20 MS/s with half high, at one corner
.param half=0 tgap=0.6n
.include benches/stage_fixture.spice
.include benches/rate_sources.spice

* modes: powered; half is moved by the control section
vpd pd_src 0 0
vhalf half_src 0 {half*vdd}

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(dh) v(dl) v(voutp) v(voutn)
.save i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src)
.save i(v.xnext.vladder) i(v.xnext.vcmsense) v(xdut.vcmb) v(vcm) v(half)
.tran 100p {tstop}

.control
set wr_singlescale
set wr_vecnames

* Each rate starts from the levels of a one-step transient, as in the stage bench, since the
* replica's level follows the halved currents.
tran 1p 1p
let cmc_start = v(xdut.vcmb)[0]
let ocm_start = v(vcm)[0]
set cmc_start = "$&cmc_start"
set ocm_start = "$&ocm_start"
alterparam cmc_start = $cmc_start
alterparam ocm_start = $ocm_start
reset
run
wrdata rate_0.dat i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src) i(v.xnext.vladder) i(v.xnext.vcmsense) v(half)

alterparam half = 1
reset
tran 1p 1p
let cmc_start = v(xdut.vcmb)[0]
let ocm_start = v(vcm)[0]
set cmc_start = "$&cmc_start"
set ocm_start = "$&ocm_start"
alterparam cmc_start = $cmc_start
alterparam ocm_start = $ocm_start
reset
run
wrdata rate_1.dat i(vsup) i(vrp) i(vrn) i(vcms) v(vsup) v(vrp_src) v(vrn_src) v(vcm_src) i(v.xnext.vladder) i(v.xnext.vcmsense) v(half)
.endc
.end
