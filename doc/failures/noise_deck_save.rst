Noise analysis writes nothing under a save list
===============================================

The noise bench keeps its transient small with a .save list, and the first .noise runs stopped
with "no data saved for Noise analysis". ngspice applies the list to .noise too and then has no
output vector. The deck calls `save all` after the transient and before the two .noise runs.
The .noise input source must also have an AC value, so it is a separate source that drives only
a noiseless resistor.
