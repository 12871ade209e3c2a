Half rate: split reference sources changed the 40 MS/s currents
===============================================================

The second attempt split the vbn source Mp1 and the vbp sink Mn1 into two halves, each behind its
own series switch with an always-on copy of the switch in the other half, and later with the
switched half's gate taken through a transmission gate. Both versions moved the 40 MS/s operating
point: the OTA tail fell from 282.5 uA to 230.9 uA (switches) and to 243.6 uA (gate switching),
and the second stage rose from 386 uA to 437 uA and 479 uA (scratch operating point, bias and core
schematics, tt). Two 2.5 um devices do not carry the current of one 5 um device at the same gate
voltage in this kit, and a source switch adds its own degeneration.

The fix leaves every 40 MS/s device as it was and switches in copies of the diodes instead
(Mpdh beside Mpd, Mnah and Mnbh beside Mna and Mnb), each with its gate parked at the rail at
full rate. The 40 MS/s operating point is then unchanged to the last digit printed (cmc* - vcmb
-0.925 mV before and after, tail 282.5 uA).
