Wake-up at ss_cold: the output common mode settles too slowly
=============================================================

The wake bench at ss_cold gives no wake.time_ns (``signoff sim signoff/cromdac.toml wake --corner
ss_cold --samples 0``, modes-pd 9366a31, extracted core). The post stops with "output common mode
still moving at the end of the run". The same deck gives 219 ns at tt and at ff_cold.

The bias is not the cause. The core resistor is within 1 % 27.5 ns after pd falls, and vcmi and
vcmb are flat from about 200 ns. The output common mode at the end of p2 is 101 mV from VCM at
149 ns, 23 mV at 499 ns and -13.0 mV at 1299 ns, and it still moves 0.7 mV every 50 ns. The tail
has a time constant of about 250 ns, four times the CMFB's 62 ns of the design review, so the 5 mV band
would be reached only after about 1.4 us. Over the same tail cmc moves by only 7 mV (0.568 V to 0.5747 V) while the common mode moves by
94 mV.

A full-scale residue is not the cause either. A scratch copy of the deck with both inputs at
0.6 V (zero residue, same commit, ss_cold) was slower still: 118 mV at 149 ns, 41 mV at 549 ns
and 17.3 mV at 1249 ns, still falling about 1.5 mV every 100 ns, with cmc at 0.5690 V at 200 ns
and 0.5738 V at 1300 ns. The slow tail therefore belongs to the common-mode loop at ss_cold
itself, and its cause has not been found.

The CMFB has not been changed yet. A faster common-mode loop at ss_cold (a larger refresh
capacitance against the cmc node, or more headroom in the second stage) would change the loop,
stage, settle and nyquist rows, and those must be rerun with it.
