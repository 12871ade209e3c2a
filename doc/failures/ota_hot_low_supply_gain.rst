OTA gain lost at hot, low-supply crossings
==========================================

At ff, 1.14 V and 105 C the whole-stage residue error was 4.24 mV, and at ss with bcs passives
at the same supply and temperature it was 3.92 mV, against 3.9 mV. The error grew with the
residue. The loop bench gave 57.5 and 58.3 dB of OTA gain there (``signoff sim
crossings/cromdac.toml loop --corner ff_hot_low``), against 67.3 dB at tt.

The operating point showed the PMOS cascode Mpc1 in triode (0.13 V across it, Vdsat 0.23 V), the
NMOS cascode and the input device within 30 mV of the edge, and the loads at the edge for an
output of 0.35 V. The cascode gates came from diodes of l = 3 um and l = 1 um, which do not
follow the short cascodes, so the folding node moved from 0.29 V at tt to 0.44 V at the hot
crossing.

The bias diodes now have the cascodes' own length, the cascodes, sinks and loads are wider, and
the loads are longer. At the hot crossing the loop bench gives 63.6 dB, and a scratch DC deck
gives 60.8 dB at a full-scale output (55.1 dB before). The stage's function figure is now 2.39 mV
at ff, 1.14 V, 105 C and 1.96 mV at ss with bcs passives there. The details and the attempts at
more gain are in ../ota_gain.rst.
