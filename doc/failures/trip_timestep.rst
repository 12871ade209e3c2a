Trip runs stopping on a small timestep
======================================

The first mismatch run of the trip bench at all four corners lost 4 of 120 samples to
"timestep too small" on node vdd, each on a rising edge of the comparator clock, with gear at
the default tolerances. At the last good point every comparator was quietly in reset, and the
step before the edge had grown to 2.3 ns.

Numerical options only moved the failures around. Trapezoidal integration passed the four
samples but failed 28 of 30 at tt on the full run, where the sampled input read up to 4 mV away
from its source. An abstol of 1e-10 A, an rshunt of 1 Gohm, or both, each passed the known
failures and lost two to four new samples on the next full run, and 100 fF of supply decoupling
changed nothing.

Capping the step at 2 ns removed most failures at clock edges. One sample then failed inside a
decision, where both comparators were metastable in the same cycle, with all four outputs near
1.1 V together for 200 ps. Both ramps crossed their trip points at the same step, which cannot
happen in the stage, where both comparators see one input, so the lower ramp now starts part
way along its range. With reltol at 5e-4 as well, one sample in 120 still stopped at a clock
edge. The clock now reaches the comparators through an inv_8, as it does in the stage, in place
of the straight 100 ps source edge.
