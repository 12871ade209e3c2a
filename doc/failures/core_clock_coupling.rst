Differential residue from clocks beside one summing node
========================================================

After the OTA channels were reordered to shorten ``x1``, ``x2`` and the outputs, the loop deck
on the extracted core (``signoff sim signoff/core.toml loop --corner tt``) settled with
``voutp`` 15 mV above ``voutn`` at the end of p2. These runs used an intermediate sizing of the
OTA, and the final figures are in ``doc/layout.rst``. The same deck on the core's schematic
(``--schematic``) settled with no difference, and the code and input of the deck ask for none.

The extraction showed where the charge came from. In the new order the ``ph1n`` line of the
pmos channel ran beside ``sumn`` and not beside ``sump``, which gave ``sumn`` 2.1 fF to ``ph1n``
against 0.3 fF on ``sump``. The first-pass order had the opposite slip on ``sump``. Because the
summing nodes float in p2, every clock edge at the end of p1 leaves its share of charge on them,
and a share on one side only becomes a residue error. The top-plate switches added a second
one. The gate via of the ``sumn`` switch sat beside the last ``sump`` strip of its neighbour,
which put 2.75 fF from ``ph1e`` on ``sump`` against 1.5 fF on ``sumn``.

The fixes, each checked with the same deck at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - ``voutp`` minus ``voutn`` (mV)
   * - channel order with ``ph1n`` beside ``sumn``
     - 15.2
   * - ``ph1n`` and ``ph1`` links moved to the right of the array, away from the summing lines
     - 5.3
   * - links back at the left edge, no clock line beside a summing line (clocks between the
       two outputs instead)
     - 5.4
   * - and each top-plate switch with its summing node on the middle strip
     - 0.5

The links to the right of the array were dropped again, because they ran beside the CMFB
capacitors and moved the output common mode by 10 mV. The summing nodes now see 0.3 fF or less
from every clock, and within 0.2 fF of each other.
