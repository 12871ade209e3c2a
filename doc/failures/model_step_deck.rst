Model parameter decks at ss_cold, ff_cold and under the Cf fault
================================================================

The first clean-clone CI run with the adc and agree benches stopped both of them at ss_cold with
"Transient op failed, timestep too small" in the model's step deck. The settle deck, which drives
the same stage the same way, converged there by gmin stepping. The difference was one array unit
on a voltage ramp that the step deck carried to measure the unit capacitance. A scratch copy of
the failing deck without the unit converged at ss_cold, and one with the settle deck's 100 ps
print step but with the unit did not. The unit now has its own deck (``benches/model_unit.sp``),
which gives 68.6 fF at ss_cold and takes a second.

Three fits of ``model/params.py`` also failed on real data:

- At ff_cold the loop rings, and late in the tail window the copy crosses its end value by a few
  microvolts, because the end value itself drifts that much until the judging instant. The fit
  required a one-sided approach over the whole window and stopped the bench. It now takes the
  longest one-sided stretch of the window.
- With one Cf unit left out (the planted fault), the down step at tt overshoots and comes back,
  and at ss_hot its tail grows within the window. A crash is no catch, so a step whose window
  holds no decaying tail now adds none, and the benches print ``tail_steps``. The fault then
  gave 34 to 44 dB at every corner.
- The copy's lag was fitted in the tail window, where the gap between the OTA output and the copy
  is microvolts, and gave 5.4 ns at ff_cold, out of range. It is now fitted 0.3 to 3 ns into p2,
  where the gap is about 0.1 V, and gives 0.11 to 0.5 ns.

The model's parameter reader also stopped silently at a line that was not a name and a number,
so every later value kept its default. It now ends the run with ``$fatal``
(``tests/test_model.py``).
