No operating point for the stage at the slow corner
===================================================

The testgain deck first started its phases low, as a 40 MHz bench does. At ss, 1.2 V and 27 C
ngspice then found no operating point for the whole stage in test mode: gmin and source stepping
failed, and so did the transient operating point. With every phase low the summing nodes, the
next-stage copy's top plates and the CMFB capacitors have no DC path.

The deck now starts p1 and p1e high, so the operating point is solved in p1 with the summing nodes
held at vcmi. The slow corner then converges (after gmin stepping) and the first sample still
comes when p1e falls at 464 ns.
