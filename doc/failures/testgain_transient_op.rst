Testgain operating point through the transient fallback
=======================================================

With the phases starting in p1, the testgain deck still found no operating point at tt: dynamic
and true gmin stepping and source stepping all failed, and ngspice fell back to a transient
operating point. That state left the output common mode at 1.16 V (cmc at 0.45 V), and the
comparators and logic latches could have started anywhere. With the calibration positions added,
the first forced reading then came with the output common mode still at 0.92 V, the positive
pin at 1.07 V was short of headroom, and the figure read 0.41 % at tt
(``signoff sim signoff/cromdac.toml testgain --corner tt --samples 0``). A bench-only 1 Tohm path
from every node (``rshunt``) did not help on its own.

A ``.nodeset`` on ``xdut.cmc`` alone let the first operating point converge at tt by dynamic gmin
stepping in about 8 s, but not at ss_hot once the test buffer had changed. With hints on cmc and on
both outputs it converges at tt, ss_hot and ff_cold in under 5 s. The deck reads the replica level
``vcmb`` from it and starts the transient with ``.ic`` holding cmc at that level and both outputs at
VCM, which puts the settled charge on the CMFB's capacitors, as the stage deck does. Holding cmc
alone was not enough under mismatch: in sample 1 the outputs started 170 mV above VCM and were
still drifting by 12 mV a cycle during the forced readings. The transient's operating point now
converges by gmin stepping at every corner run, and the output common mode at the end of every p2
stays within 6 mV of its final level from the first cycle.
