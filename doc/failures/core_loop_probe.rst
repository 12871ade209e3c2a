Loop gain of the extracted core read on one side
================================================

The first loop run on the extracted core (a copy of the loop bench that instantiates the core) gave a loop phase of 167 degrees at 10 kHz, which ``loopgain.py``
refuses as positive feedback. The same deck on the core's schematic (``--schematic``) gave 72
degrees of margin at tt. The AC run under voltage injection showed why. With 1 V injected
differentially, ``voutp`` moved by -11.3 mV and ``voutn`` by -13.7 mV, so the differential part
matched the schematic's 1.2 mV while a common-mode part of -12.5 mV swamped the one-sided reading
that the Middlebrook formula used. The drawn core is not exactly symmetric, so a differential
injection also excites the common-mode loop, which at 10 kHz is still held mostly by the 10 Mohm
bench path on ``cmc``.

The loop bench (``benches/loop.sp``) now takes half the difference of the two sides for both the
voltage and the current injection, and serves both the core's own configuration and the stage's.
