* cromdac startup bench: bias from its zero-current state, supply ramped from 0 in {tramp}
.include spice/cromdac.spice

* The whole stage is the bias leaf's load, and every source ramps with the supply. From all
* nodes at zero the core starts on the charge that the ramp pushes into its PMOS gates, so the
* core starts instead from its zero-current state (PMOS gates at the supply, NMOS gates and the
* resistor at ground), which holds by itself without the start-up device.
.csparam tstop = {tramp + 6u}
.csparam tsample = {tramp + 5u}
.csparam vsupply = {vdd}

* supply and references
vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
vrp vrp_src 0 dc 0.85 pwl(0 0 {tramp} 0.85)
rrp vrp_src vrefp 5
vrn vrn_src 0 dc 0.35 pwl(0 0 {tramp} 0.35)
rrn vrn_src vrefn 5
vcms vcm_src 0 dc 0.6 pwl(0 0 {tramp} 0.6)
rcm vcm_src vcm 5

* pd and half low
rpd 0 pd 50
rhalf 0 half 50
.include benches/startup_stage.spice

.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.nc)=0 v(xdut.xbias.nr)=0
* Newton finds no full-supply operating point at ss, bcs, 1.26 V and -40 C from its default guess,
* so the bias leaf's nodes get a guess near their levels there. It does not reach the transient,
* which starts from the .ic state.
.nodeset v(xdut.xbias.g3)=1.25908 v(xdut.xbias.g4)=3.57018e-09 v(xdut.xbias.nc)=0.420473
+ v(xdut.xbias.nr)=0.0674957 v(xdut.xbias.pg)=0.644988 v(xdut.xbias.qa)=0.166594
+ v(xdut.xbias.rf)=0.269415 v(xdut.xbias.rs)=0.937756 v(xdut.xbias.rt)=1.06862
+ v(xdut.xbias.rx)=0.605615 v(xdut.xbias.su)=0.0221513 v(xdut.xbias.tm_n)=1.25908
+ v(xdut.xbias.xcv.1)=0.341613 v(xdut.xbias.xrc.dt)=0
* Use the trapezoidal rule, because gear stops on a timestep too small in the stage's latches at
* 0.59 V of the 100 us ramp (ss, bcs, 1.26 V, -40 C).
.option method=trap reltol=1e-4
.save v(xdut.xbias.nr) v(vdd)

.control
* operating point at full supply, from the sources' dc values
op
let reference_op = v(xdut.xbias.nr)

* When Newton fails, ngspice's transient fallback takes the sources at time zero, where every
* ramp is at 0 V, so its operating point is the unpowered stage and not the core's off state.
let supply_op = v(vdd)
if supply_op < 0.99 * vsupply
  echo "startup: no operating point at full supply (v(vdd) = $&supply_op V)"
  quit 1
end
if reference_op < 0.02
  echo "startup: operating point has the core off (v(nr) = $&reference_op V)"
  quit 1
end
echo "startup: core resistor at $&reference_op V in the operating point"

tran 50n $&tstop uic
meas tran reference_end find v(xdut.xbias.nr) at=$&tsample
let ratio = reference_end / op1.reference_op
echo "iref_ratio = $&ratio"
.endc
.end
