Linearity of the modelled converter
===================================

DNL and INL come from a code histogram of the modelled converter: six model stages, the 2-bit flash
and the correction adder, as in the adc bench. They are figures of the model, with stage 1 at the tt
parameters of an adc bench run.

Stage 1 takes the values that the run derived from its block decks on the drawn core's C-only
extraction and the other leaves' schematics, and stages 2 to 6 take the same values. Capacitor
mismatch and kT/C noise are drawn with seed 1 in stage 1 and seeds 2 to 6 in the others.

The sine has 131072 samples at 40 MS/s and 65213 cycles in the record (19.901 MHz). Its peak is 0.51
V differential, 2 % over full scale, so codes 0 and 255 hold 9571 and 9571 samples. DNL and INL are
given for codes 1 to 254, with INL against the line through the end transitions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
   * - DNL (LSB)
     - -0.117
     - +0.037
   * - INL (LSB)
     - -0.114
     - +0.083

Missing codes: 0.

.. list-table:: Stage 1 parameters, from the run's block decks
   :header-rows: 1

   * - Parameter
     - Value
   * - DC gain (a0)
     - 2182
   * - Loop unity gain (unity_hz)
     - 248.9 MHz
   * - Second pole (pole2_hz)
     - 768.6 MHz
   * - Rising slew rate (slew_rise)
     - 1480 V/us
   * - Falling slew rate (slew_fall)
     - 1500 V/us
   * - Summing node, p side (cp_p)
     - 100.1 fF
   * - Summing node, n side (cp_n)
     - 96.26 fF
   * - Upper trip point (trip_hi)
     - 122 mV
   * - Lower trip point (trip_lo)
     - -122 mV

The record was made by ``make linearity``, which runs::

   signoff sim signoff/cromdac.toml adc --corner tt --out build/linearity/adc
   python3 model/linearity.py

The adc run is in ``build/linearity/adc``, and the histogram (columns code and count) is in
``build/linearity/histogram.csv``.
