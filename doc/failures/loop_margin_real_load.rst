Phase margin lost to the real output load
=========================================

With ideal capacitors standing in for the mdac and the next stage, the OTA with a 1.3 kohm
nulling resistor and 0.3 pF Miller capacitors had 68 degrees at tt. With the real mdac, the next
stage copy, the comparators and the mux on the output, the loop bench gave 55.6 degrees at tt and
the fast cold corner was worse. The Cf switch and the next stage's input switches add junction
and gate capacitance at the output and a series resistance in front of the 500 fF they sample.

The nulling resistor is now 2.8 kohm, which puts the left-half-plane zero below the second pole,
and Cc is 0.36 pF. The loop gives 72 degrees at 290 MHz at tt and 66 degrees at ff_cold.
