Start-up operating point taken from the unpowered stage
=======================================================

At ss_bcs_cold_high (ss transistors, bcs passives, 1.26 V, -40 C) the startup deck stopped before
its transient with "operating point has the core off", which read as the constant-gm core stuck
in its zero-current state. It was not. Newton failed on the whole stage there (dynamic gmin, true
gmin and source stepping all failed, with the OTA, CMFB and MDAC schematics of the time), so
ngspice fell back to its transient operating point. That fallback takes every source at its
transient value at time zero, and every ramp of this deck starts at 0 V. The "operating point" was
therefore the unpowered stage:

.. list-table::
   :header-rows: 1

   * - Node
     - Voltage
   * - ``vdd``
     - 2.6e-11 V
   * - ``xbias.pg``
     - -3.1 mV
   * - ``xbias.nc``
     - -0.47 mV
   * - ``xbias.su``
     - -0.75 mV
   * - ``xbias.nr``
     - -9.1 nV

These come from the deck of that run (``build/crossings/startup``) rerun with the bias nodes
printed. The start-up pull-down had no supply, so the result said nothing about it.

The start-up circuit does its job at that corner and at every other. The bias leaf alone, held at
full supply and started by ``.ic`` from the zero-current state (``pg`` at the supply, ``nc`` and
``nr`` at 0), has ``v(nr)`` past 10 mV within 8.3 ns at all four locked corners, ``ss_bcs_hot`` and
the ten crossings (scratch deck of the bias schematic, one per corner). In operation ``su`` sits
between 14 and 33 mV, so ``Ms3`` is off and adds no current to ``pg``. The circuit was left as it
was.

The deck now compares ``v(vdd)`` in the operating point with the corner's supply and stops with
"no operating point at full supply" when it is under 99% of it. On the old deck it prints
``v(vdd) = 2.6e-11 V`` instead of the misleading message. With the extracted core the operating
point converges at ss_bcs_cold_high (dynamic gmin stepping), and the figures are in
``crossings.rst``.

To check that the bench still needs the start-up device, ``XMs3`` was commented out of a scratch
copy of that run's netlist. The 10 ns ramp at ss_bcs_cold_high then gave an ``iref_ratio`` of
5.6e-5, so the core stays off without it.
