Loop bench over its time budget
===============================

The loop bench first took 160 s at tt, against 30 s for an AC deck. Nearly all of it was the
switched transient that finds the levels of the bench-only DC paths. It ran eight cycles with a
20 ps print step, and ngspice limits its internal step to the print step, so the flat parts of
every phase were taken at 20 ps.

The transient now runs three cycles (the summing nodes are reset every p1, and the CMFB starts
from vcmb, which is within a few mV of its final level) with a 1 ns print step, so the 100 ps
edges set the step only where they are. The bench takes about 35 s at tt.
