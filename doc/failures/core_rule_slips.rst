Design-rule errors in the first core layout
===========================================

The first drafts of ``layout/core.tcl`` met these rules, reported by Magic's own check while the
script was written and then by the kit's KLayout deck through ``signoff run signoff/core.toml
--only drc``:

.. list-table::
   :header-rows: 1

   * - Rule
     - Cause
     - Fix
   * - M2.b, V2.b
     - The nmos row and the pmos row dropped their Metal2 into one channel from above and below,
       and the drops met where their x positions came close.
     - Each row has its own channel below it, and nets that both rows use are joined by Metal4
       risers.
   * - M1.d
     - The generator's contact strips on the 0.32 um load fingers are shorter than the Metal1 area
       rule allows.
     - The script adds Metal1 to each strip of a finger narrower than 0.5 um.
   * - M2.d, M4.d
     - The rsil generator's end pads and a lone Metal4 pad in a via stack were under the area rule.
     - Larger pads.
   * - NW.b1, NBL.c, NBL.d
     - Wells of different nets (vdd, voutp, voutn and the input pair's source) were 1.7 um apart
       against 1.8 um (3.2 um for the related NBL rule).
     - Groups of pmos devices with different bulks are placed 4.5 um apart.
