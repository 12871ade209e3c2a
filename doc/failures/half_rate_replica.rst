Half rate: vcmb replica off by 7 mV
===================================

With the OTA currents halved, cmc* - vcmb came out at -7.3 mV at tt against the 5 mV that the
nominal row allows (scratch cmstar deck with half high). vcmb falls by about 80 mV at half rate,
so the replica's second stage Mr2, whose drain sits at vcmb, sees 150 mV more Vds than M2p and
carries about 5 % more current, and the replica load's 29th finger, which corrects the diode's
own low Vds at 40 MS/s, corrects less at the lower current.

The fix switches two more replica load fingers (Mrlh, 2 x 1 um / 0.8 um as Mrl's) onto vcmb at
half rate. cmc* - vcmb at half rate is then -0.22 mV at tt on the extracted core, and between
-4.1 and 4.5 mV over the six corners run on the schematic core.
