Comparator offset too close to its budget
=========================================

With 4/0.3 um input and reference devices and a 2/0.2 um latch, 30 mismatch samples at tt gave
an offset sigma of 10.8 mV (upper comparator) and 9.5 mV (lower), near the 12 mV budget and with
nothing left for the slow corners. The latch, not the pairs, carried most of it.

The pairs were doubled to 8/0.3 um and the latch lengthened to 4/0.3 um (NMOS) and 2/0.3 um
(PMOS). Sigma fell to 5.7 and 6.2 mV, and the decision at 10 mV overdrive at ss_hot stays near
0.4 ns.
