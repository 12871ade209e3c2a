Current switch for the input-pair hand-over
===========================================

We tried to sharpen the hand-over between the NMOS and PMOS input pairs with two steering
transistors, one at each tail, with their gates at a vdd/2 reference, so that only the PMOS pair
would work below 0.6 V and only the NMOS pair above. In weak inversion a steering pair still
needs about 150 mV to move its current, so the transition stayed inside the residue range, and
the offset step between the two one-pair regions became larger than with the plain gradual
hand-over. Over 12 mismatch samples at tt the gain error of the one-sign fits grew from 0.24%
to 0.40% (sigma, scratch sweeps of the buffer alone).

We dropped the switch. Four times the input-pair area, longer folding sinks (lower gm for their
mismatch) and longer cascodes brought the same estimate to 0.08% sigma over 20 samples, with
0.22% the largest.
