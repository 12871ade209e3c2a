Testgain transient over its CPU budget
======================================

The first testgain deck ran eight cycles of the 1 MHz test clock with a 0.5 ns print step. Since
ngspice caps the time step at the print step, it was still running after 10 CPU minutes. The
whole stage with its next-stage copy costs about 45 ms a time point at tt, the operating point
alone about 35 s, and each cycle about 45 s, most of it around the clock edges.

The deck now uses a 10 ns print step (the readings are taken on settled levels and interpolated
from the raw points) and the fewest cycles that still fit a slope on each residue sign: two
warm-up cycles and four forced ones. That takes 4.5 CPU minutes at tt and 5.9 at ss, where the
operating point is slow, against the 3 minutes we aimed at.

Fewer warm-up cycles do not work while the stage leaves its operating point with the output
common mode near 1.1 V. With no warm-up, the first p2 put the positive output at 1.16 V, where the
class-A PMOS output of the buffer has no headroom left, and the figure came out at 1.4% at tt.
With one warm-up cycle the first reading still came at 1.12 V on the ff corner and the figure was
0.21%.
