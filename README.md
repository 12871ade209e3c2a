# cromdac

cromdac is the front stage of an 8-bit, 40 MS/s pipelined ADC on IHP SG13G2. It samples a
differential input, resolves it with two StrongARM comparators at plus and minus Vref/4 into a
1.5-bit code D of -1, 0 or +1, and amplifies the residue 2 Vin - D Vref with a flip-around
multiplying DAC and a fully differential two-stage OTA. The comparators' offsets up to 125 mV are
absorbed by the overlapping-bit correction of the back end, so the precision lies in the OTA and
in the ratio of Cs to Cf. The input is sampled on the bottom plates through switches whose nmos
gates a bootstrap driver holds about 0.8 vdd above the input (the boot leaf), so their resistance
hardly follows the signal at a moving input. A test mode routes the residue through a
transmission-gate mux and two unity-gain buffers to a pair of test pins, and forces the code, so
that a production tester can read the interstage gain and the comparator trip points.

```
 vinp/vinn ──┬──────────────► mdac (Cs halves, Cf, switches) ─ sump/sumn ─► ota ─┬─► voutp/voutn
             │                  ▲ ph1 ph1e ph2, reference selects     cmc ▲       ├─► cmfb ─► cmc
             ├─► comp H ─┐      │                                         │       └─► tmux ─► tbuf x2 ─► tp/tn
             └─► comp L ─┴─► logic (phase buffers, valid gate, select latch, force retiming) ─► dh, dl
 vrefp/vrefn ─► ladder (th, tl) ─► comparator references     bias (constant gm, start-up, vcmi) ─► all
```

The stage runs from one 1.2 V supply (1.14 to 1.26 V) over -40 to 105 C, with references VREFP
0.85 V, VREFN 0.35 V and VCM 0.6 V, so Vref is 0.5 V differential and the full scale is +/-0.5 V.

## Results

The figures below, except model_agreement's, come from one `signoff run signoff/cromdac.toml`,
the `make test` of `.ci/run` on a clean clone of c1c9057 with an empty HOME (37.2 minutes of wall
time on 8 cores, 478 tests), before the power-down clamps entered the core. Every row that
instantiates ota, cmfb or mdac runs on the drawn core's C-only extraction (`layout/core.tcl`,
zero DRC errors and an LVS match in `signoff/core.toml`), and the other leaves run on their
schematics with estimated wire loads. The sndr and sfdr rows come from the stage model, with
stage 1's parameters from loop, step, unit and trip decks on the extracted core at the same
corner. "Worst" is the worst of the four locked corners (tt, ss_hot, ss_cold, ff_cold) and the
project's crossing corner ss_bcs_hot (ss transistors, bcs passives, 1.14 V, 105 C). The present
circuit misses the specification's model_agreement row, with 0.576 mV at tt against 0.5 mV in the
clean-clone CI run of 8398d54 (listed in signoff/pending). The run of c1c9057 gave SIGNOFF PASS
for signoff/core.toml and signoff/tbuf_wcs.toml and SIGNOFF OPEN for signoff/cromdac.toml (two
mismatch rows and one fault, all in signoff/pending). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), has every row with its source and the curves.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| settling (settle.err_mv) | at most 2.0 mV | 0.05 mV | 0.31 mV | ss_hot |
| phase_margin (loop.pm_deg) | at least 60 deg | 74.1 deg | 70.4 deg | ff_cold |
| trip_high (trip.hi_mv), mean +/- 3 sigma of 30 samples, schematic | 65 to 185 mV | 102.8 to 138.0 mV | 101.2 to 141.2 mV | ff_cold, ss_hot |
| trip_low (trip.lo_mv), mean +/- 3 sigma of 30 samples, schematic | -185 to -65 mV | -139.8 to -104.0 mV | -143.1 to -104.0 mV | ss_hot, tt |
| noise (noise.vin_uv) at 105 C, estimate from .noise plus kT/C, p2 output from 10 kHz to 100 GHz over the gain of 2 and p1 sampling network from 10 kHz to 1 THz | at most 350 uV | 284 uV | 297 uV | ss_bcs_hot |
| test_gain (testgain.err_pct) at 1.2 V, 27 C | within 0.2 % | -0.017 % | -0.022 % | ff_cold |
| power (stage.power_mw) at 1.2 V, 27 C | at most 4.0 mW | 2.70 mW | 3.30 mW | ff_cold |
| sndr (adc.sndr_db), model | at least 47 dB | 48.70 dB | 48.66 dB | ss_hot |
| model_agreement (agree.diff_mv), model against extracted core, CI run of 8398d54 | at most 0.5 mV | 0.576 mV | 0.576 mV | tt, missed |
| function_typical, function (stage.res_err_mv) | at most 3.9 mV | 1.21 mV | 1.71 mV | ss_bcs_hot |
| cm_phase_margin (loop.cm_pm_deg) | at least 45 deg | 136 deg | 133 deg | ss_cold |
| buffer_phase_margin (tbuf.pm_deg), schematic | at least 60 deg | 83.1 deg | 71.7 deg | ff_cold |
| bias_startup (startup.iref_ratio), 10 ns and 100 us ramps from the zero-current state | 0.95 to 1.05 | 0.9997 | 0.9996 | ss_cold |
| logic_bench (logic.failures), RTL around the model | 0 | 0 | | no corner |
| logic_reset (logic.reset_x), RTL and synthesised netlist | 0 | 0 | | no corner |
| flow_setup, flow_hold (flow.setup_slack_ns, flow.hold_slack_ns), 5 % derate | at least 0 ns | 9.68 ns, 0.096 ns | | slow, fast |
| flow_route (flow.violations) | 0 | 0 | | |
| ota_dc_gain (stretch, loop.dc_gain_db) | at least 72 dB at ss_hot | 66.7 dB | 64.9 dB | ss_hot, missed |
| sfdr (stretch, adc.sfdr_db), model | at least 60 dB | 65.5 dB | 65.5 dB | tt |

The noise rows integrate from 10 kHz because below about 10 kHz the static p2 analysis lets switch
leakage wander on the floating summing nodes, which p1 resets in every conversion.

## Power-down and half rate

The pins pd and half (both active high, pd overriding half) turn the stage off or run it at
20 MS/s (datasheet pages Power-down and Half rate, [doc/power_down.rst](doc/power_down.rst),
[doc/modes_bias.rst](doc/modes_bias.rst)). The figures below come from `signoff sim` runs on the
extracted core, named beside each. "CI run of 8398d54" is the clean-clone `.ci/run` of that commit,
read from its run folders before its verdict was printed.

| row | limit | figures | run |
|---|---|---|---|
| pd_current (pd.idd_ua at 1.2 V, 27 C) | at most 5 uA | 0.12 uA tt, 0.29 uA ff, no figure at ss (missed, pending) | CI run of 8398d54 |
| pd_current_hot (printed, 105 C) | 5 uA (stretch) | 1.73 uA tt, 0.43 uA ss, 5.81 uA ff (missed) | CI run of 8398d54 |
| wake_time (wake.time_ns) | at most 1000 ns | 219 ns ff_cold, no figure at ss_cold (missed) | wake bench, modes-pd 9366a31 |
| half_function (stage_half.res_err_mv) | at most 3.9 mV | 1.11 mV tt, no bad code | CI run of 8398d54 |
| half_settling (settle_half.err_mv) | at most 2.0 mV | 0.010 mV tt, 0.027 mV ss_hot | CI run of 8398d54 |
| half_power (rate.half_pct, 1.2 V, 27 C) | at most 60 % (target 55 %) | 53.7 % tt, 56.0 % ss, 50.7 % ff | rate bench, c7febec |
| half_phase_margin (loop_half.pm_deg) | at least 60 deg | 70.0 tt, 74.6 ss_hot, 81.6 ss_cold, 64.4 ff_cold, 67.9 ss_bcs_hot | CI run of 8398d54 |
| half_noise (noise_half.vin_uv, 105 C) | at most 350 uV | 266 uV tt, 285 uV ss_bcs_hot (worst) | CI run of 8398d54 |

The project's own rows in the same run:

| row | limit | worst | where |
|---|---|---|---|
| function_ff_hot_low (stage.res_err_mv at ff, bcs, 1.14 V, 105 C) | at most 3.9 mV | 1.49 mV | ff_cold at 1.14 V, 105 C |
| nyquist_function (nyquist.res_err_mv, -1 dBFS sine at 17.5 MHz) | at most 3.9 mV | 1.20 mV | ss_cold |
| nyquist_bad_codes, bad_codes, bad_codes_mismatch | 0 | 0 | every corner and sample |
| model_settled_level (agree.level_mv, model against extracted core) | at most 0.5 mV | 0.058 mV | ss_bcs_hot |
| output_common_mode (stage.ocm_mv at full-scale residues) | within 20 mV | -7.92 mV | tt |
| output_common_mode_ff_hot_low | within 20 mV | -13.0 mV | ff_cold at 1.14 V, 105 C |
| buffer_loop_gain, buffer_loop_gain_ff_hot_low (tbuf.dc_gain_db), schematic | at least 70 dB | 73.3 dB | ff_cold at 1.14 V, 105 C |
| p1_reset (stage.reset_mv) | at most 5 mV | 1.55 mV | ss_cold |
| ocm_drift (stage.ocm_drift_mv) | within 5 mV | 1.77 mV | ss_cold |
| settled_residue (settle.final_err_mv) | at most 3.9 mV | 1.68 mV | ss_bcs_hot |
| test_gain_mismatch (testgain.err_pct over 8 mismatch samples at tt) | within 0.2 % | 0.048 % | tt, sample 8 |
| select_overlap, select_missing, select_wrong | 0 | 0 | every corner |
| loop_operating_point, noise_operating_point | within 20 mV | -6.0 mV | ff_cold |
| cm_reference (cmstar.offset_mv, mean +/- 3 sigma of 30 samples) | within 12 mV | 15.4 mV | ss_cold, missed |
| function_mismatch (stage.res_err_mv over 4 samples at ss_bcs_hot) | at most 3.9 mV | 6.69 mV | sample 2, missed |
| output_common_mode_mismatch (stage.ocm_mv over 4 samples at ss_bcs_hot) | within 20 mV | -14.4 mV | sample 4 |

The buffer's loop gain at the fast, hot crossings with wcs passives is held in
`signoff/tbuf_wcs.toml` (76.6 dB at 1.14 V and 81.6 dB at 1.26 V, `make crossings`). Seven
planted faults are in the configurations: the capacitor array miswired (LVS of
`signoff/core.toml`), the nulling resistors shorted (phase margin, in both configurations), the
controller's force lines swapped (logic_bench), a replica device at the wrong length
(cm_reference_nominal), one Cf unit left as a dummy (sndr, 34.3 dB at tt), and the power-down
clamps of x1 and x2 or of cmc left out (pd_current). In the clean-clone CI run of 2a7b019 signoff
counts the first five as caught and the two clamp faults as not caught, because pd_current
already fails without them (no figure at ss). Both are listed misses.

signoff/pending lists what is open: the model_agreement row, the two mismatch rows above (the
OTA's own input offset of about 3.5 mV sigma reaches the residue 2.3 times over, five attempts at
cancelling it are recorded in doc/failures/stage_mismatch_offset.rst, and the replica's error
misses its 3-sigma row by 2.7 mV at tt in the clean-clone CI run of 2a7b019), the stretch rows
ota_dc_gain and pd_current_hot, the rows pd_current and wake_time, the two clamp faults, the rest of
the power-down and half-rate modes, the run times of the whole-stage transients, the static decks
and CI, the layout of the other leaves and one 'tool:' row on how signoff labels the source of a
figure.

Beyond the locked corners, `make crossings` runs each block's shortest bench at the crossings
of the ranges (doc/crossings.rst), `make nyquist` the near-Nyquist bench at every corner and
crossing (doc/nyquist.rst), `make testgain-mismatch` records testgain over 30 mismatch samples
(doc/testgain_mismatch.rst), `make stage-mismatch` the stage over mismatch
(doc/stage_mismatch.rst), and `make linearity` gives DNL and INL of the modelled converter
(doc/linearity.rst). The layout is described in doc/layout.rst, the output common mode in
doc/common_mode.rst, the model in doc/model.rst and the test-mode controller in
doc/controller.rst.

## Files

| folder | contents |
|---|---|
| xschem/ | the ten leaf cells as xschem schematics (bias, ota, cmfb, mdac, comp, ladder, logic, tmux, tbuf, boot) and core.sch, which instantiates ota, cmfb and mdac as the drawn core |
| layout/ | core.tcl, the Magic script that draws the core with the kit's device generators, and plot.py, which renders doc/layout.png |
| spice/cromdac.spice | the stage, hand-written SPICE that connects the core and the other leaves, with estimated wire loads |
| benches/ | ngspice decks, the next-stage copy that loads the residue, the Python post scripts that turn their tables into figures, and the command benches agree, adc and logic |
| model/ | the real-number SystemVerilog model of the stage (cromdac_stage.sv), the modelled converter (six stages, 2-bit flash, correction adder), and the Python that reads its parameters from the netlist and the block decks |
| rtl/ | the test-mode controller (cromdac_controller.sv) and its testbench and reset test (rtl/tb/) |
| flow/ | flow.py, which takes the controller through the stock OpenROAD flow and times it with OpenSTA, with its ORFS configuration and SDC |
| signoff/ | the sign-off configurations (cromdac.toml for the stage, core.toml for the drawn core, tbuf_wcs.toml for the test buffer at the fast, hot corners with wcs passives), the locked limits (a copy, never edited) and the pending list |
| crossings/, prelayout/ | the configurations that `make crossings` (crossing corners) and `make prelayout` (core from its schematics) run outside CI |
| tester/ | the tester's procedures: gain and DAC step from forced-code readings, trip points from read-back decisions, SNDR and SFDR from a coherent FFT, DNL and INL from a histogram, and a command line for a readings file |
| tests/ | tests of the measurement scripts, the model and the tester, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the datasheet, the model, the controller, the design review table, layout, crossings, test path, OTA gain, linearity, run times and notes on design failures |

## Commands

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog (iverilog -g2012),
Verilator, Yosys with its built-in slang front end, the OpenROAD flow scripts under `FLOW_HOME`
with OpenROAD and OpenSTA, the IHP SG13G2 PDK under `PDK_ROOT` and `signoff`, the project's
sign-off command, which judges every bench at every corner against the locked limits. Only its
last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make sim` | netlists the leaves, draws the core, and runs one whole-stage transient at tt, 1.2 V and 27 C (about 5 minutes), printing its figures, its time and which cells came from the core's extraction and which from schematics |
| `make test` | the test command: netlists the leaves, draws the core, runs the tests and `signoff run` on every configuration in signoff/ |
| `make layout`, `make layout-png` | draws the core into build/layout/core.gds, and renders doc/layout.png from it |
| `make crossings` | each block's shortest bench at the crossing corners of crossings/cromdac.toml (outside CI, results in doc/crossings.rst) |
| `make nyquist` | the nyquist bench (a -1 dBFS sine at 17.5 MHz) at the four locked corners and the crossings, two ngspice runs at a time (outside CI, results in doc/nyquist.rst) |
| `make testgain-mismatch` | testgain over 30 fixed-seed mismatch samples at tt (outside CI, results in doc/testgain_mismatch.rst) |
| `make stage-mismatch` | the stage over 30 fixed-seed mismatch samples at ss_bcs_hot, about two hours on two cores (outside CI, results in doc/stage_mismatch.rst; `STAGE_MISMATCH_SAMPLES=N` runs fewer) |
| `make model-params` | the adc bench's decks at tt, written into model/stage_tt.txt, the model's typical parameter file that the controller's testbench reads (outside CI, the file is committed) |
| `make linearity` | DNL and INL of the modelled converter from a long sine histogram, with stage 1 from the tt decks (outside CI, doc/linearity.rst) |
| `make prelayout` | the core's benches on its schematics with estimated wire loads, for the datasheet's layout-cost table (outside CI) |
| `make figures` | the datasheet's plots and doc/figures/runs.csv from runs of their own (outside CI) |
| `python3 -m tester READINGS.csv` | gain, DAC step and trip points from a tester's readings file, with a pass or fail against the specification's trip windows (doc/tester.rst); from another folder, `python3 PATH/TO/cromdac/tester READINGS.csv` |
| `signoff sim signoff/cromdac.toml BENCH --corner tt` | one bench at one corner while designing |

CI (`.ci/run`) installs what the checks use, runs `make test` and prints signoff/pending. The
post scripts and tests need numpy and pytest, which the make targets install.
