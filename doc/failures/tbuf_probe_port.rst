No place for a loop probe in the test buffer
============================================

tbuf closes its unity-gain loop inside the leaf, with the feedback gates tied to the output, so
a testbench had no net on which to break the loop for a Tian probe. We added a port ``fb`` at the
end of the port list, which senses the pin. The stage ties ``fb`` to ``tp`` and ``tn``, and the
tbuf testbench puts its probe between ``out`` and ``fb``. The sense line also lets a layout run
the feedback from the pad rather than from the output device.
