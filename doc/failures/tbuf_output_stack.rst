Test buffer out of gain when fast and hot
=========================================

At the crossings of ``make crossings`` the test buffer's loop gain fell to 61.1 dB at ff, bcs,
1.14 V, 105 C, 66.4 dB at ff, wcs, 1.14 V, 105 C and 69.7 dB at ff, wcs, 1.26 V, 105 C, against
the 70 dB of the test-path budget (``signoff sim crossings/cromdac.toml tbuf``, schematic).
Lengthening single devices gave at most 1.3 dB.

The cause is headroom, not output resistance. The output-side stack of the folded cascode (top
source M6 and cascode M8) runs from the supply to out1, which is one Vsg of the output PMOS MO
below it, so the two devices share about 0.53 V at ff, 1.14 V, 105 C. The cascode gate comes
from the small diode MBP2, and with M6 at 16 um and MBP2 at 1 um the split left M8 in triode.

M5 and M6 are now 64 um wide (16 fingers) and MBP2 1.5 um. Both devices of the stack stay
saturated, and the lowest loop gain over the four corners and nine crossings is 73.3 dB at
ff, bcs, 1.14 V, 105 C, with at least 71.7 degrees of phase margin. ``crossings.rst`` has the
figures and the sizes that were tried, and three project rows keep the fast, hot crossings.
