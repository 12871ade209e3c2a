* cromdac startup_pd bench: bias restart when pd falls, with the supply already up
.include spice/cromdac.spice

* The transient's operating point is taken with pd high, where the clamps hold the bias core in
* its zero-current state (PMOS gates at vdd, NMOS gates at vss, start-up off). pd falls at
* {tfall}, and the core must leave that state through its own start-up device.
.csparam tfall = 0.5u
.csparam tstop = 6.5u
.csparam tsample = 5.5u
.csparam vsupply = {vdd}

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrp vrp_src 0 0.85
rrp vrp_src vrefp 5
vrn vrn_src 0 0.35
rrn vrn_src vrefn 5
vcms vcm_src 0 0.6
rcm vcm_src vcm 5

* pd high until 0.5 us, then falling in 100 ps. ngspice takes a source's dc value for every
* operating point, the transient's too, so dc starts low for the reference and is set high below.
vpd pd_src 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_src pd 50
rhalf 0 half 50
.include benches/startup_stage.spice

* Bench-only 1 Tohm from every node to ground: with pd high the OTA's first-stage outputs and the
* replica's inner nodes are held by junction leakage alone, and at ss, bcs, 1.14 V and -40 C Newton
* finds no operating point without a path.
.option method=trap reltol=1e-4 rshunt=1e12
.save v(xdut.xbias.nr) v(xdut.xbias.pg) v(xdut.xbias.nc) v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.vcmi) v(xdut.vcmb)

.control
* operating point with pd low, from the sources' dc values
op
let reference_op = v(xdut.xbias.nr)
let vbn_op = v(xdut.vbn)
let vbp_op = v(xdut.vbp)
let vcmi_op = v(xdut.vcmi)
let vcmb_op = v(xdut.vcmb)
if reference_op < 0.02
  echo "startup_pd: operating point has the core off (v(nr) = $&reference_op V)"
  quit 1
end
echo "startup_pd: core resistor at $&reference_op V in the operating point"

* The transient starts from an operating point with pd high, so the core starts clamped.
alter vpd dc = $&vsupply
tran 2n $&tstop
meas tran clamped_pg find v(xdut.xbias.pg) at=0.4u
meas tran clamped_nc find v(xdut.xbias.nc) at=0.4u
meas tran clamped_vdd find v(vdd) at=0.4u
if clamped_vdd - clamped_pg > 0.05 or clamped_nc > 0.05
  echo "startup_pd: core not in its zero-current state with pd high"
  quit 1
end

meas tran reference_end find v(xdut.xbias.nr) at=$&tsample
let ratio = reference_end / op1.reference_op
echo "iref_ratio = $&ratio"

* Restart time: the last time the core current is 1 % away from its operating-point value
let error = abs(v(xdut.xbias.nr) / op1.reference_op - 1)
let final_error = error[length(error) - 1]
if final_error > 0.01
  echo "startup_pd: core current still more than 1 % off at the end"
  quit 1
end
meas tran settled when error=0.01 cross=last
let restart_ns = 1e9 * (settled - $&tfall)
echo "restart_ns = $&restart_ns"

* Lines: the last time that vbn, vbp, vcmi or vcmb is 1 % away from its operating-point level
let line_error = abs(v(xdut.vbn) / op1.vbn_op - 1)
let line_error = max(line_error, abs(v(xdut.vbp) / op1.vbp_op - 1))
let line_error = max(line_error, abs(v(xdut.vcmi) / op1.vcmi_op - 1))
let line_error = max(line_error, abs(v(xdut.vcmb) / op1.vcmb_op - 1))
let final_error = line_error[length(line_error) - 1]
if final_error > 0.01
  echo "startup_pd: a bias line still more than 1 % off at the end"
  quit 1
end
meas tran lines_settled when line_error=0.01 cross=last
let lines_ns = 1e9 * (lines_settled - $&tfall)
echo "lines_ns = $&lines_ns"
.endc
.end
