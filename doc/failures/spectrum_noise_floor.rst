Coherence check failing an ideal quantiser
==========================================

The first coherence check in ``tester/spectrum.py`` compared the two bins on each side of the
tone with the median bin of the noise floor, and rejected the record when they stood more than
20 dB above it. An ideal 8-bit quantiser with a -1 dBFS sine, 101 cycles in 4096 samples, failed
it with the bins beside the tone at -78.7 dBc, which is only noise.

With coherent sampling the quantisation error is periodic in the record, so its power sits on
the harmonics of the tone, folded, and it falls off above a few hundred harmonics for a sine of
114 steps. Most bins of the floor are therefore nearly empty, and the median lay far below the
mean noise power of a bin. The check now compares the four bins with the mean noise bin and
allows 100 times its power. The ideal quantiser passes at every offset within a step, and a tone
that is 0.0015 cycles or more off its bin is still rejected (tests/test_tester_spectrum.py).
