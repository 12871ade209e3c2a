Testgain operating point lost in one mismatch sample
====================================================

After the test buffer's top sources were widened (``tbuf_output_stack.rst``), ``make
testgain-mismatch`` gave 29 values of 30. Sample 27 found no first operating point at tt: dynamic
and true gmin stepping, source stepping and ngspice's transient fallback all failed ("timestep too
small"). The same sample had converged with the old buffer.

The deck hinted cmc and both residue outputs but not the pins, and the two buffers, which sit in
position 01 at time zero, then started from nothing. A ``.nodeset`` of tp at 0.85 V and tn at
0.35 V, the levels that position puts on them, lets the sample converge by dynamic gmin stepping
in about 4 s (a copy of the sample's deck run with ngspice alone), and its whole run then gives
0.010 %. The nominal runs at tt, ss_hot and ff_cold give the same figures as without the hint
(-0.0132, -0.0068 and -0.0149 %, ``signoff sim signoff/cromdac.toml testgain --corner
tt,ss_hot,ff_cold --samples 0``), and the record in ``testgain_mismatch.rst`` was made again with
it.
