Wiring slips in the core layout script
======================================

Two slips in ``layout/core.tcl`` drew a core that passed DRC and failed LVS
(``signoff extract signoff/core.toml core``):

- The top-plate risers of the four CMFB capacitors were placed at an offset from each plate's
  edge. The 5.8 um and 4.1 um plates have different edges, so the riser of ``Cr1`` landed on
  the riser of ``Cs2``, and ``a1`` and ``a2`` were shorted to ``voutn``.
- The TopMetal2 line that takes ``sumn`` from the array to the OTA started at the height of the
  ``sump`` join, above its own join, so the n-side top plates were cut off from the port.

Every Metal4 vertical now goes through one procedure that records it, and risers placed by the
script look for a free track among those records. The ``sumn`` and ``sump`` lines each start at
their own join. LVS matches 85 devices and 35 ports.
