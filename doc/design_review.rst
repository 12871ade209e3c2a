Design review
=============

The plan was reviewed before design started, by reading the specification, the plan, the locked
limits and the kit's model cards. Each finding below was shown with a concrete failing case, and
the plan was changed before any circuit was drawn. A second reading of the plan added C1 to C3,
and a reading of the changed plan (drawn core, calibration positions, lighter next-stage copy)
added R11 to R15. A reading of the built stage, with every row of the specification met on the
extracted core, added R16 to R28.
Nothing here eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the reference dropping to 0.48 V, a clipped residue at Vin = +0.5 V reads 20 to 40 mV wrong.
     - misses function rows
     - The residue is compared unclipped with 2 Vin - D Vref, with Vref taken at the pins during p2.
       References come through 5 ohm and the ladder draws at most 50 uA. Wrong decisions are
       counted apart in ``stage.bad_codes``.
     - stage bench (conversions at both full-scale ends), row bad_codes and its goal
   * - R2
     - In the p2 state the summing nodes and cmc have no DC path, so the operating point of the
       static decks is set by leakage.
     - misses loop, noise and model rows
     - Bench-only paths to levels from a short switched transient. They are 100 Mohm at the
       summing nodes and 10 Mohm at cmc, since gate tunnelling moves a 1 Tohm node by volts
       (``doc/failures/static_dc_paths.rst``). Each static deck prints its output common mode and
       fails beyond 20 mV from VCM. Transients judge only after 8 warm-up conversions.
     - rows loop_operating_point and noise_operating_point (``ocm_mv``), warm-up in
       ``benches/sequence.py``
   * - R3
     - A probe at the mdac port leaves the common-mode loop closed inside the OTA and never sees
       its crossing.
     - misses cm_phase_margin
     - The CMFB is its own leaf driving the OTA's cmc input. The loop deck breaks the differential
       loop between ota and mdac and the common-mode loop between cmfb and cmc.
     - loop bench, two Tian probes
   * - R4
     - The test buffers hand over between input pairs near 0.6 V, inside the residue range, which
       gives a 0.4 to 0.6 % sigma gain error.
     - risk to test_gain
     - Gain is fitted from readings whose residues keep one sign, on each sign, and averaged.
     - testgain bench, row test_gain_mismatch and ``make testgain-mismatch`` (see C2 and R11)
   * - R5
     - Near metastability both comparator outputs pass mid-rail and two reference switches of one
       half can close together.
     - risk
     - A valid gate passes a comparator only once its outputs have split. A one-hot selection is
       set during p2 and released when p2 falls. fup and fdn together force 0, and the force lines
       are retimed by a latch transparent during p1.
     - rows select_overlap, select_missing and select_wrong of the select deck
   * - R6
     - A one-pole budget at the typical corner leaves 8 to 20 mV of settling error at ss_hot.
     - misses settling
     - The budget is set at ss_hot with the two-pole envelope and a 0.75 V step: loop bandwidth of
       180 MHz at ss_hot, about 560 MHz OTA unity gain at tt, phase margin target 65 degrees.
     - settle bench at every corner, with row settled_residue holding its long-phase residue
       to 2 Vin - D Vref
   * - R7
     - A single-pole model is off by 0.9 to 1 mV against a Miller loop.
     - misses model_agreement
     - The model's linear region is the closed-loop two-pole response, with unity gain and second
       pole from the loop deck at the same corner, separate rising and falling slew rates and a
       slow tail from a step deck, and the next stage's sampling lag (``doc/model.rst``).
     - agree bench at every corner of ``signoff/cromdac.toml`` (row model_agreement, the larger of
       the two step directions)
   * - R8
     - The locked rows imply about 164 runs, about 35 minutes on 8 cores.
     - risk
     - Per-run limits (whole-stage transient 2 CPU minutes, trip sample 10 s), one settle transient
       with both phase lengths, about 60 decisions a trip ramp.
     - CPU times in ``doc/runtimes.rst``
   * - R9
     - At ss, 1.14 V and -40 C a transmission gate at 0.6 V is 10 kohm or worse, which hangs every
       D = 0 conversion on a slow VCM switch.
     - misses function and phase_margin
     - Cs is split into halves, and D = 0 takes one half to VREFP and the other to VREFN, so no
       reference switch sits at 0.6 V. Input and Cf switches are sized at ss_cold and 0.6 V. The
       sequences include Vin of 0 and +/-60 mV.
     - stage bench at ss_cold, loop bench at zero residue
   * - R10
     - The next stage samples through its own switch, so a residue settled at voutp can be far off
       on the next stage's capacitors.
     - misses settling and function
     - ``settle.err_mv`` and ``stage.res_err_mv`` are taken on the copy's capacitors when p2e falls.
     - stage and settle benches
   * - C1
     - The wires between ota, cmfb and mdac (summing nodes and outputs) are never extracted. 2 fF
       of coupling from an output to its own summing node alone moves a full-scale residue by
       4 mV.
     - misses function on silicon
     - ota, cmfb and mdac are drawn as one core cell (``layout/core.tcl``), and every row that
       instantiates them runs on its C-only extraction.
     - ``signoff/core.toml`` (DRC, LVS, phase margin on the core alone); every row of
       ``signoff/cromdac.toml`` that instantiates the core
   * - C2
     - Each one-sign fit still spans the buffer's pair hand-over, so pair offsets that differ by
       2 mV give a 0.4 % gain error against 0.2 % allowed, and the nominal testgain run cannot see
       it.
     - risk to test_gain
     - The mux has positions that feed VREFP, VCM and VREFN to the buffers, each reading is
       corrected by the offset of the pair that carries it, and the buffer's NMOS pair carries
       most of the gain across the residue range (``doc/failures/tbuf_offset_slope.rst``).
     - row test_gain_mismatch (8 samples), ``make testgain-mismatch`` (30 samples,
       ``doc/testgain_mismatch.rst``)
   * - C3
     - dh and dl were valid only until p1e rose, so a controller clocked with p1 could capture the
       comparators' reset values after clock-tree delay.
     - misses the test mode
     - dh and dl are held in latches transparent during p2, so they stay valid through the next
       p1. The controller is to capture them on the rising edge of p1, with its input constraints
       taken from that timing.
     - logic leaf (latches). In the stage run at tt of CI (schematic), dh and dl read 2 ns and 11 ns into the
       following p1 equal the decision in all 23 conversions (read from its table). The
       controller captures on the rising edge of p1, its SDC gives dh and dl 11.6 to 13.5 ns of
       input delay (``doc/controller.rst``), and the flow bench times it at slow and fast
       (row flow_setup, flow_hold). The logic bench reads back known decisions (row logic_bench).
   * - R11
     - With the pair hand-over near VCM, a slope taken from the three calibration readings is
       0.2 % steep on both signs, and the ladders' current through the 5 ohm reference sources
       shortens the span at the pins by about 0.2 %.
     - misses test_gain over mismatch
     - No slope is taken from the calibration. The VREFP and VREFN readings give each pair's
       offset, the VCM reading locates the hand-over, readings inside it are dropped, and the gain
       comes from one-sign forced-code fits averaged over the signs.
     - tester tests (``tests/test_tester_gain.py``), testgain bench, row test_gain_mismatch
       (8 samples) and ``make testgain-mismatch`` (30 samples, ``doc/testgain_mismatch.rst``)
   * - R12
     - Once the core is simulated from its layout, a fault planted in a leaf schematic alone
       reaches no row, and one in the layout alone only fails LVS.
     - misses the faults check
     - A circuit fault patches the leaf schematic and ``layout/core.tcl`` together, and its build
       step remakes the GDS. The layout fault alone is caught by LVS.
     - faults ``nulling_resistor_shorted`` (phase_margin, in ``signoff/core.toml`` and
       ``signoff/cromdac.toml``), ``cf_unit_short`` (sndr, ``signoff/cromdac.toml``, through the
       Cf units that the model reads from the extraction) and ``array_miswired`` (LVS,
       ``signoff/core.toml``)
   * - R13
     - An SC-CMFB settles at VCM plus its refresh bias error, 12 to 18 mV at a slow corner, so an
       absolute 10 mV band for the end of warm-up is never reached, and from a rail the common
       mode needs about 18 cycles.
     - risk to function rows and CI time
     - The stage and settle benches start cmc at the replica level vcmb by ``.ic``, so the sense
       capacitors start within the replica's error of their settled charge. The warm-up is a
       fixed 8 conversions, and the stage bench prints the common-mode drift between the first
       and the last judged conversion.
     - row ocm_drift (``stage.ocm_drift_mv`` within 5 mV)
   * - R14
     - With 70 fF of extracted summing-node capacitance beta is 0.44, not 0.5, and an OTA sized
       for 560 MHz leaves the loop at 157 MHz at ss_hot, about 2.3 mV of settling error.
     - risk to settling at ss_hot
     - The loop is judged with the extracted summing nodes (47 and 43 fF of wiring) rather than
       with an assumed Cp. On the extracted core the loop crosses over at 205 MHz at ss_hot and
       270 MHz at tt, above the 180 MHz that the settling budget needs, although the OTA's own
       gain-bandwidth (about 500 MHz at tt on the schematic) is under the 640 MHz first estimate,
       because the Miller capacitors grew with the gain mend (``doc/ota_gain.rst``).
     - settle bench at every corner on the extracted core (0.70 mV worst, ss_hot); loop
       crossover from the loop deck's tables of the same run
   * - R15
     - A next-stage copy on a fixed 1.2 V supply gives its switches 60 mV more gate drive than the
       stage's at 1.14 V, so the load that R10 judges on is lighter than the chip's, and its
       current lands in the stage's power figure.
     - risk to settling and function at 1.14 V
     - The copy runs from its own source at the corner's ``{vdd}``. References stay shared, and
       the copy ladder's reference current and its VCM current are taken out of
       ``stage.power_mw``.
     - stage and settle benches at ss_cold and ss_hot; power row
   * - R16
     - The SC-CMFB settles the output common mode at VCM + (cmc* - vcmb), so the replica's error
       reaches the output one for one. The single-finger replica gave 13.1 mV of sigma, and a
       testgain mismatch sample sat 80 mV above VCM.
     - risk to function on real dies
     - The replica in the bias leaf copies one OTA half device for device (same lengths and
       finger widths), with 28 second-stage and 29 load fingers. No trim loop (R26).
       cmc* - vcmb still misses 12 mV at 3 sigma by up to 2.1 mV, since about 2.5 mV of its
       4 mV sigma is the OTA's own first stage (``doc/common_mode.rst``,
       ``doc/failures/cm_reference_mismatch.rst``, three recorded replica sizes). On the drawn
       core the error reached the output about 1.8 times over, because the CMFB's refresh plates
       carried as much stray capacitance to cmc and to fixed nodes as their own 25 fF. The
       refresh capacitors are now 100 fF with their top plate on the refresh node, which brings
       the factor to about 1.24 (``doc/failures/output_common_mode_mismatch.rst``).
     - rows cm_reference (cmstar bench, 30 samples at tt, ss_cold, ss_hot), output_common_mode,
       output_common_mode_mismatch; fault replica_length; signoff/pending
   * - R17
     - The test buffer's output-side stack got about 0.53 V whatever the supply, and the loop
       gain fell to 61.1 dB at ff, bcs, 1.14 V, 105 C.
     - risk to test_gain off its nominal corner
     - Top sources M5 and M6 at 64 um (16 fingers) and the cascode-bias diode MBP2 at 1.5 um;
       73.3 dB or more at every corner and crossing (``doc/crossings.rst``).
     - rows buffer_loop_gain, buffer_loop_gain_ff_hot_low and, in ``signoff/tbuf_wcs.toml``,
       buffer_loop_gain_wcs_hot; ``make testgain-mismatch`` (30 of 30 within 0.2 %)
   * - R18
     - No transistor bench moved the input while it was sampled.
     - gap in the function rows
     - The nyquist bench (-1 dBFS at 17.5 MHz, one fitted sampling delay). Its first run found
       47 mV at ss_cold, from the transmission gates' 2.3 kohm at mid-rail, and the input
       switches are now bootstrapped by the boot leaf (``doc/failures/nyquist_input_switch.rst``).
     - rows nyquist_function and nyquist_bad_codes at tt, ss_cold, ff_cold; ``make nyquist``
       (``doc/nyquist.rst``)
   * - R19
     - ``make sim`` stopped on a fresh clone for want of the layout, then ran three transients
       and labelled every figure as from the schematic.
     - first contact
     - The target builds the netlists and the layout, runs one stage transient at tt, and prints
       its time and each cell's netlist source (``benches/sim_summary.py``).
     - a fresh clone with an empty HOME; tests of the summary
   * - R20
     - The tester accepted readings in mV, swapped pins and flipped signs with exit 0, and took
       ``--help`` as a file name.
     - a tester program that passes bad parts
     - Bounds that a working stage cannot leave, each naming the likely mistake, a usage line,
       pass or fail on the trip windows, a byte-order mark accepted, any working folder.
     - ``tests/test_tester_*.py`` with one readings file a mistake (``tests/cases/tester_*.csv``)
   * - R21
     - Without a parameter file the model ran on the plan's values (75 dB, 0.6 V/ns).
     - a silently wrong model
     - The model has no defaults and stops without a complete file. ``model/stage_tt.txt`` comes
       from ``make model-params`` (``doc/model.rst``).
     - ``tests/test_model.py`` (missing file, missing, repeated and unknown names)
   * - R22
     - The datasheet lacks what an integrator needs (input capacitance, loads, reference
       charge, phase tolerances, power with the test path on, tp and tn when off).
     - integration
     - The datasheet's section Connecting the stage gives the input capacitance, the load, the
       reference and VCM current and charge with the decoupling, the output swing, the phase
       tolerances (gap swept to 0 ns at tt), the conversions lost after power-up, the power with
       the test path on, and tp and tn with tm_en low.
     - stage bench at tt, ``make phase-gap``, wake bench, testgain (``testmode_mw``), ``make
       integration``
   * - R23
     - A static common-mode row would pass a stage whose running common mode lies 6 to 18 mV
       further from VCM at a full-scale residue.
     - a row that passes a stage 35 mV off
     - ``stage.ocm_mv`` is taken at the end of p2 at full-scale residues and held within 20 mV
       at every corner and at ff, 1.14 V, 105 C. The cause of the switched offset is the p2
       common-mode transient, during which cmc floats (``doc/common_mode.rst``).
     - rows output_common_mode, output_common_mode_ff_hot_low, output_common_mode_mismatch
   * - R24
     - Power-down left the second stage and the replica on.
     - misses pd.idd_ua about 100 times
     - The bias clamps its core, lines, vcmi and rx; the core clamps cmc and also x1 and x2,
       because with cmc alone clamped the second stage's PMOS stayed on (26.6 uA at tt); the
       ladder opens; the logic gates the stage's phases. The reference pins are counted, and
       the wake run starts from the clamped state. Every clamp in the OTA is 4 um long, because
       cmc is held only by capacitors (``doc/failures/cmc_clamp_leakage.rst``).
     - rows pd_current and wake_time (wake_time missed at ss_cold, signoff/pending), faults
       x_clamps_missing (caught) and pd_clamp_missing (not caught, signoff/pending)
   * - R25
     - Half rate scaled only the OTA, leaving power near its limit and the Miller zero behind.
     - a power row on its limit, phase margin at risk
     - The bias halves the tail, folding and second-stage currents with the replica
       (``doc/modes_bias.rst``). One 20 MS/s run before the split gave the rate-dependent share,
       4 % (``doc/modes.rst``). Power at 20 MS/s is 53.7 % at tt and 56.0 % at ss (1.2 V, 27 C).
       The phase margin without a switched Rz segment is 70.0 deg at tt and 64.4 at ff_cold, so
       the segment is not built (signoff/pending).
     - rows half_power, half_phase_margin, half_function, half_settling, half_noise
   * - R26
     - A trim loop on vcmb would not settle within the wake-up time and would need its own
       stability row.
     - fails wake and ocm_drift if chosen
     - No trim loop; a matched replica (R16).
     - row cm_reference
   * - R27
     - The new rows at every corner would have doubled CI.
     - CI past 50 minutes on 8 cores
     - Each new bench was timed at tt before it joined CI, and its rows run only at the corners
       that the plan lists. Every other corner is a make target.
     - ``doc/runtimes.rst`` and the wall time of the clean-clone CI run
   * - R28
     - The model agreed on settling but not on the settled residue, which has a per-code step.
     - a model that hides the stage's static errors
     - The step deck's six settled points give the transistors' gain, per-code step and offset,
       and the model takes what its own equations leave out. The step is the comparators'
       kickback sampled as p1e falls (``doc/model.rst``).
     - row model_settled_level (``agree.level_mv`` within 0.5 mV); ``tests/test_model*.py``
