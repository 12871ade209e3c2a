pd bench: no operating point at ss, 1.2 V, 27 C with the stacked cmc clamp
==========================================================================

In the clean-clone CI run of 8398d54 the pd bench at ss_hot with 1.2 V and 27 C gave no figure.
ngspice's dynamic gmin stepping failed, and the transient that it falls back on stopped at its
first time point ("timestep too small", node vdd). The same deck had needed the transient
fallback at this point before (``doc/power_down.rst``), and it ran with the single clamp of cmc.
The stacked clamp adds a middle node between two off devices, held only by leakage at 27 C.

An .ic of 0 V on that node (v(xdut.xcore.xota_cms)) in a scratch copy of the run's deck did not
help. Not fixed yet. The candidates are a .nodeset for the clamped nodes that the fallback keeps,
or a clamp whose middle node is tied to a defined level when pd is high.
