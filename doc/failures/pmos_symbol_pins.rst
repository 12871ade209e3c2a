PMOS drain and source swapped in generated schematics
=====================================================

In the kit's sg13_lv_pmos symbol the source is the upper pin and the drain the lower one, the
reverse of sg13_lv_nmos. Labels placed by the NMOS pin positions swapped drain and source on every
PMOS of the first tmux and tbuf schematics. The netlist showed it at once (``XMEP vdd tm_en en_b
vdd``). Labels for a PMOS now go on the source at (+20,-30) and the drain at (+20,+30).
