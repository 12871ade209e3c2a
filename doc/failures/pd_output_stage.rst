Power-down current through the second stage
===========================================

The first pd run gave pd.idd_ua = 26.60 uA at tt, 1.2 V and 27 C against the 5 uA limit
(``signoff sim signoff/cromdac.toml pd --corner tt --samples 0``, commit c7febec, bias and logic
schematics, extracted core). The bias, which leaks 37 nA there on its own, was not the cause.
Almost all of the current flowed while p2 was high, 52.7 uA on average against 0.49 uA in p1.

With only cmc clamped, x1 and x2 are held by leakage alone, and at tt they sat near vss. The
second-stage PMOS M2p and M2n were then fully on and held the outputs at vdd. The series path
through Ml1 and Ml2 was open, but the next stage samples the outputs in our p2 and returns the
charge to its own vcm in our p1, so its sampling capacitors were recharged from our vdd at every
clock (about 0.55 pF a side over 0.6 V at 40 MHz).

The OTA now pulls x1 and x2 to vdd in power-down through two PMOS clamps, Mcx1 and Mcx2
(1 um / 0.13 um), driven by a local pd inverter (Mpi, Mni), in ota.sch and layout/core.tcl. The
second stage is then off on both sides and the outputs float. At tt the loop bench gives 73.9 deg,
136.0 deg and 66.75 dB, against 74.1 deg, 135.7 deg and 66.75 dB before (extracted core).

Two points of the deck came out of this. The old deck set cmc to 0 V with an .ic, so it would have
passed without the cmc clamp too: the planted clamp fault gave 26.597 uA against 26.599 uA. The
operating point is now taken with pd high and with no .ic on a clamped node, and cmc starts at
0.5 V. The floating outputs also discharge slowly once the clamps hold. Starting from vdd, they
fell to about 50 mV over 1 us of power-down at tt, and in the pd window (100 to 150 ns) that
discharge alone gave 4.95 uA. With the outputs starting at 0 V the pd bench gives 0.169 uA.
