Core netlist with empty leaf subcircuits
========================================

The first LVS of the drawn core reported every device of the layout as extra, with none in the
schematic. The netlist of ``xschem/core.sch`` held ``.subckt ota``, ``.subckt cmfb`` and
``.subckt mdac`` with nothing inside. The core uses embedded symbols for the three leaves, and
xschem looks for the schematic behind an embedded symbol in its working directory, not beside
``core.sch``. Netlisted from the project root it found no ``ota.sch`` there and wrote empty
bodies without an error.

The Makefile now netlists the core from ``xschem/``, and the rule fails when the result holds no
transistor. The same rule sets ``lvs_ignore``, so the estimated wire loads of the leaves stay out
of the core's netlist.
