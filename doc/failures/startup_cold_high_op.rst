Startup operating point at ss, bcs, 1.26 V, -40 C
=================================================

After the p1 reset switches of the core were widened, ``make crossings`` stopped the startup deck
at ss_bcs_cold_high for both ramps with "no operating point at full supply (v(vdd) = 4.2e-7 V)".
Gmin and source stepping both failed, and ngspice's transient fallback took every ramp at 0 V.
The deck's own supply check caught it, so no figure was printed. The circuit was not at fault. The
same deck with the core resistor node given a ``.nodeset`` of 0.065 V converges there and gives
an iref_ratio of 0.99962 for the 10 ns ramp (``signoff sim`` of a scratch copy,
``--corner ss_bcs_cold_high,ss_cold --at tramp=10n``, extracted core). ss_cold gives 0.99964 with
and without the guess. The guess is now in ``benches/startup.sp``. It acts on the full-supply
operating point only, since the transient starts from the ``.ic`` state with ``uic``.

The guess stopped helping once the nulling resistors were shortened to 28 um, and the deck again
found no operating point at this crossing (``make crossings``, extracted core). Every node of the
bias leaf now gets a ``.nodeset`` at its level there, read from a run that converged. That deck
gives 0.99962 on both ramps at ss_bcs_cold_high and 0.99975 at tt.
