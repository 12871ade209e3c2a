Start-up bench never needed the start-up device
===============================================

The startup bench ramped every source from zero with all nodes at zero (``uic``). On that ramp
the diode-connected PMOS of the constant-gm core is fully on while its gate is still at ground,
so it charges both core nodes and the core starts without help. With the start-up pull-down
removed from a scratch copy of the netlist, ``v(xbias.nr)`` still reached 57.9 mV at ss_cold
(10 ns ramp), the same value as with it, so the bench could not tell a working start-up device
from a missing one.

The core's other stable state has no current: the PMOS gate ``pg`` near the supply and the NMOS
gate ``nc`` and the resistor node ``nr`` at ground. The bench now starts there by ``.ic``
(``pg`` at ``{vdd}``, ``nc`` and ``nr`` at 0) with ``uic``. In the same scratch copy without the
start-up pull-down, ``v(nr)`` stayed at 3 uV for the whole run (iref_ratio 5.3e-5, ss_cold,
10 ns ramp); with the pull-down it reaches 0.9997 of its operating point
(``signoff sim signoff/cromdac.toml startup --corner ss_cold``, schematic).
