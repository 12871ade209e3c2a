No operating point for the stage bench at the slow corners
==========================================================

The stage and settle decks started with every phase low. At ss and -40 C, and at ss, 1.2 V and
27 C, ngspice found no operating point: gmin stepping, source stepping and the transient operating
point all ended with every node at nan. Without the next-stage copy the same deck converged. The
copy's bottom plates and summing nodes have no DC path before its first decision, since its
reference switches are all open and its top-plate switches are off.

The phases now start inside p1, and the decks set rshunt to 1 Tohm, a bench-only path from every
node to ground. At 0.4 V it leaks 0.4 pA, which moves a 500 fF plate by well under a microvolt in
one phase. With both changes the operating point at ss and -40 C converges in about 50 s.
