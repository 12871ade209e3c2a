Gate leakage on the bench-only DC paths
=======================================

In the p2 state the summing nodes and the CMFB output touch only capacitors, gates and off
switches, so the loop and noise benches give them a path to a level taken from a short switched
transient. With 1 Tohm the operating point moved the summing nodes from 0.4 to 0.74 V: gate
tunnelling of the thin-oxide input pair leaks about 11 pA, and the NMOS loads on cmc about 37 pA,
so a 1 Tohm node lands where that leakage says, not at the level.

The paths are 100 Mohm at the summing nodes and 10 Mohm at the CMFB output, which leaves 1 mV and
0.4 mV of leakage offset. Their corners are 3 kHz and 100 kHz, so the differential loop is swept
from 10 kHz and the common-mode loop from 1 MHz, and the noise spectrum of p2 starts at 10 kHz.
All three resistors are noiseless in the noise bench.

A second offset came from pinning cmc. In p2 the sense capacitors hold the output common mode
that p1 left, and cmc follows the outputs. With cmc held at the level that the transient showed
at the end of p2, the common-mode gain of about 10 turned its last 2.6 mV into a 21 mV output
offset at ff, 1.26 V and 105 C, while the transient itself ended 3 mV below VCM. The benches now
trim the cmc level in two Newton steps until the static output common mode equals the
transient's, and the 20 mV check applies to that.
