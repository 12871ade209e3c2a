Phase margin short at ff, wcs, 1.26 V, 105 C on the extracted core
===================================================================

Before the core was drawn, the loop bench on the schematics with their estimated wire loads gave
65.4 degrees at the crossing ff_wcs_hot_high (ff transistors, wcs passives, 1.26 V, 105 C). When
``make crossings`` was repeated on the finished core, the same bench gave 58.8 degrees there,
under the 60 degree row phase_margin. The locked corners of ``signoff/core.toml`` still had 67.1
degrees or more.

The extraction puts about 91 fF of wiring on ``x1`` and 82 fF on ``x2``, where the schematic
estimated 4 fF each. The nulling resistor sets the left-half-plane zero with the Miller capacitor
and a further pole with the load on ``x1``, and both move down as the resistor grows. At this
crossing the rsil is at its wcs sheet resistance (7.98 ohm/sq against 7 at tt) and at 105 C, so the
four 33 um bars came to 2.61 kohm against 1.85 kohm at tt. We read the loss as the zero lifting the
loop gain until the crossover reached 266 MHz, where that pole and the output poles take more phase
than the zero gives back. The runs below agree with this, since a longer bar moves the crossover up
and loses margin.

Each length was drawn and extracted again and run at the same crossing:

.. list-table::
   :header-rows: 1

   * - Bars
     - Rz at tt
     - Rz at ff_wcs_hot_high
     - Crossover
     - loop.pm_deg
   * - 4 x 28 um
     - 1.58 kohm
     - 2.23 kohm
     - 237 MHz
     - 66.6
   * - 4 x 33 um
     - 1.85 kohm
     - 2.61 kohm
     - 266 MHz
     - 58.8
   * - 4 x 38 um
     - 2.12 kohm
     - 2.99 kohm
     - 285 MHz
     - 51.4

The phase margins come from ``signoff sim crossings/cromdac.toml loop --corner
ff_wcs_hot_high`` on the extracted core (C only), with the other leaves from their schematics.
The 28 um row is the crossings run into ``build/crossings/loop``, and the other two are
scratch copies of the project with only the bar length changed. The resistances come from a
scratch deck of four bars in series with the kit's rsil model, and the crossovers from the
bench's ``loop_dm.dat``. Bars shorter than 28 um were not tried.

The bars are now 28 um (``xschem/ota.sch``, and ``nulling_length`` of 112 um in
``layout/core.tcl``), which makes the core 5 um shorter. ``signoff run signoff/core.toml`` then
gives a clean DRC, a matching LVS and 72.8 degrees at tt, 76.8 at ss_hot, 86.9 at ss_cold and
68.8 at ff_cold, against 69.7, 72.3, 87.7 and 67.1 with the 33 um bars. The planted fault
``nulling_resistor_shorted`` still fails the row (43.5 degrees at ff_cold). Over the ten
crossings the lowest margin is now 66.6 degrees, at ff_wcs_hot_high (``crossings.rst``).
