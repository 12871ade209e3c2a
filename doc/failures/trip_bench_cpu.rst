Trip bench over its CPU budget
==============================

The first trip deck clocked the comparators from a logic leaf and loaded them with it. One run
of 64 decisions a ramp took 8.5 CPU minutes at tt with reltol 1e-4, against 10 seconds for each
of the 120 mismatch runs. Nearly all of it went into the 300 transistors of the logic, which the
trip points do not depend on.

The deck now drives the comparator clock through a single inv_8, the cell that drives clkc in
the logic, and loads each comparator output with its wire and the two valid-gate inputs as
capacitors. Both ramps run in parallel, with 40 decisions of 3 mV each. A run takes about
6 CPU seconds, and the 3 mV steps add under 1 mV rms of quantization to a 6 mV offset sigma.
