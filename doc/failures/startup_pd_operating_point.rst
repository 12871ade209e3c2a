startup_pd: no operating point with pd high at ss, bcs, 1.14 V and -40 C
=========================================================================

The startup_pd deck takes its transient's operating point with pd high, so that the bias starts
clamped. Its first version failed in two ways over the crossings (make crossings, this branch):

- At ss, bcs, 1.14 V and -40 C (and at ss_cold while the startup bench's .nodeset was shared with
  it) Newton, gmin stepping and source stepping all failed, and ngspice stopped on "Transient op
  failed, timestep too small". With pd high the OTA's first-stage outputs and the replica's inner
  nodes are held by junction leakage alone, femtoamperes at -40 C. The .nodeset of the startup
  bench, which guesses the running bias, made it worse, so it now stays in that bench alone.
- At the fast, hot crossings the check that the core is off compared the core resistor's voltage
  with 1 % of its running value, but Mc2 leaks about 1 uA at 105 C, 4 % of the running current.

The deck now gives every node a bench-only 1 Tohm to ground (rshunt), which moves nothing above a
picoampere, and checks the clamped state on the core's gates instead (pg within 50 mV of vdd, nc
under 50 mV).
