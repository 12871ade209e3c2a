Start-up ramp stopping on a small timestep
==========================================

With the extracted core, the startup deck's 100 us ramp at ss_bcs_cold_high (ss transistors,
bcs passives, 1.26 V, -40 C) stopped with "Timestep too small" at 46.5 us, when the supply was at
0.59 V. The bias had started 15 us earlier and was settling normally. At that moment the output
latches of ``dh`` and ``dl`` in the logic were still resolving at the low supply, with their
internal nodes between 0.18 and 0.38 V. The step failed at the same time with ``itl4=100`` and
with a 50 ns step limit, so the cause is not the step control. Under the trapezoidal rule, or with
``rshunt=1e13`` under gear, the same deck runs through.

We changed the deck from gear to the trapezoidal rule. Where both ran, the figures differ by at
most 1e-5 (``--out build/startup-fix/cross`` and ``build/startup-fix/locked2`` against
``build/startup-fix/cross-trap`` and ``build/startup-fix/locked-trap``, extracted core), and both
ramps now give a figure at all ten crossings and all five corners of ``signoff/cromdac.toml``. We
did not use ``rshunt``, because it puts a path to ground on every node, ``pg`` included, and the
bench must show the core staying off when the start-up device is missing.

The scratch copy without ``XMs3`` still stops on a small timestep at 98.7 us of its 100 us ramp
under either rule. Its 10 ns ramp runs and shows the core off (``iref_ratio`` 5.6e-5).
