Half rate: cascode lines halved with the current sources
========================================================

The first half-rate bias halved the reference current of all four OTA lines, the cascode lines
vbnc and vbpc included. Their diodes run at a high current density, so at tt vbnc fell by 107 mV
and vbpc rose by 90 mV, while the cascodes' own Vgs moved by less than half of that. The folding
sinks' drains then sat 8 mV above their vdsat, the top sources lost 44 mV, and the folding current
came out at 0.554 of its 40 MS/s value instead of 0.5 (scratch operating point of the cmstar deck
with half high, bias and core schematics, tt).

With both cascode lines left at their 40 MS/s currents the ratios were right, but at ff, bcs,
1.14 V and 105 C the PMOS cascode Mpc1 went 68 mV below its vdsat, because the top stack shares a
Vsg(Mp1a) that shrinks with the current.

The fix keeps vbnc as it is and gives the vbpc diode a switched copy 0.5 um wide against its
0.7 um (Mpeh), which lifts vbpc by about 40 mV at half rate. At the six corners run (tt, ss_hot,
ss_cold, ff_cold, ss_bcs_hot and ff at 1.14 V and 105 C) every OTA device then keeps within
20 mV of its 40 MS/s distance from vdsat or gains headroom (doc/modes_bias.rst).
