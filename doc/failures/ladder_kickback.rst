Trip points pulled inward by tap kickback
=========================================

With 0.6 pF on each ladder tap, both trip points sat 10 mV inside their nominal values (115 and
-115 mV at tt). When the comparator tail falls, the gate-source capacitance of the reference pair
pulls both taps down together. The input pair is held by its 50 ohm source, so the reference pair
runs at a lower common mode, has less gm than the input pair, and weighs the reference less.

The taps now carry 1.2 pF each, which leaves 2 to 4 mV of this shift (123 mV at tt, 121 mV at
ss_cold). With 1.9 pF the shift vanished, but the area was not worth it.
