.include benches/stage_fixture.spice

* Phases at 40 MHz all through, with the edges of the stage bench: p1 and p1e rise at the start
* of each period, p2 and p2e at 12.5 ns, and every phase ends 0.6 ns (p1e and p2e 0.9 ns) before
* the other one rises.
.param tstop={tpd+twake}
vp1e p1e_src 0 pulse(0 {vdd} 0 0.1n 0.1n 11.4n 25n)
vp1 p1_src 0 pulse(0 {vdd} 0 0.1n 0.1n 11.7n 25n)
vp2 p2_src 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 11.7n 25n)
vp2e p2e_src 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 11.4n 25n)

* a fixed input of +0.49 V, whose residue of +0.48 V is a full-scale one, as in the stage bench
vinp_src vinp_src 0 0.845
vinn_src vinn_src 0 0.355

* pd high from the start, falling 5 ns into a p1 at tpd
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.1n} 0)
vhalf half_src 0 0

* The operating point is taken with pd high. x1 and x2 are left to their clamps, and cmc starts at
* its running level, so that its clamp must pull it down. The bias core is held at zero current,
* since without that .ic the operating point fails at ss and 27 C and the transient fallback then
* drops every .ic. The outputs float in power-down, so each bench sets their level (ocm_pd).
* The boot capacitors start charged, as a low ph1 leaves them.
.param cmc_start=0.5 ocm_start={ocm_pd}
.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.nc)=0 v(xdut.xbias.nr)=0
.ic v(xdut.xbootp.top)={vdd} v(xdut.bsp)=0 v(xdut.xbootp.bot)=0
.ic v(xdut.xbootn.top)={vdd} v(xdut.bsn)=0 v(xdut.xbootn.bot)=0

.save v(pd) v(voutp) v(voutn) v(vcm) v(xdut.cmc) v(xdut.xbias.nr) v(xdut.vcmi) v(xdut.vcmb)
.save v(xdut.ph1) v(xdut.ph2) v(xdut.clkc) v(xdut.bsp)
.save i(vsup) i(vrp) i(vrn) i(vcms) i(v.xnext.vladder) i(v.xnext.vcmsense)
.tran 100p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd) v(voutp) v(voutn) v(vcm) v(xdut.cmc) v(xdut.xbias.nr) v(xdut.vcmi) v(xdut.vcmb) v(xdut.ph1) v(xdut.ph2) v(xdut.clkc) v(xdut.bsp) i(vsup) i(vrp) i(vrn) i(vcms) i(v.xnext.vladder) i(v.xnext.vcmsense)
.endc
