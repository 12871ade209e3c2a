# cromdac

cromdac is the front stage of an 8-bit, 40 MS/s pipelined ADC on IHP SG13G2. It samples a
differential input, resolves it with two StrongARM comparators at plus and minus Vref/4 into a
1.5-bit code D of -1, 0 or +1, and amplifies the residue 2 Vin - D Vref with a flip-around
multiplying DAC and a fully differential two-stage OTA. The comparators' offsets up to 125 mV are
absorbed by the overlapping-bit correction of the back end, so the precision lies in the OTA and
in the ratio of Cs to Cf. A test mode routes the residue through a transmission-gate mux and two
unity-gain buffers to a pair of test pins, and forces the code, so that a production tester can
read the interstage gain and the comparator trip points.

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

All figures come from one `signoff run signoff/cromdac.toml` (the `make test` of CI on a clean
clone), simulated on the leaves' schematics with their estimated wire loads. No leaf is drawn
yet, so no figure is from an extracted layout, and none is from the model, which is not built
yet. "Worst" is the worst corner of tt, ss_hot, ss_cold and ff_cold.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| settling (settle.err_mv) | at most 2.0 mV | 0.21 mV | 1.25 mV | ss_cold |
| phase_margin (loop.pm_deg) | at least 60 deg | 71.8 deg | 66.5 deg | ff_cold |
| trip_high (trip.hi_mv), mean +/- 3 sigma of 30 samples | 65 to 185 mV | 102.8 to 138.0 mV | 101.2 to 141.2 mV | ff_cold, ss_hot |
| trip_low (trip.lo_mv), mean +/- 3 sigma of 30 samples | -185 to -65 mV | -139.8 to -104.0 mV | -143.1 to -104.0 mV | ss_hot, tt |
| noise (noise.vin_uv) at 105 C, estimate from .noise | at most 350 uV | 296 uV | 303 uV | ss_hot |
| test_gain (testgain.err_pct) at 1.2 V, 27 C | within 0.2 % | 0.072 % | 0.072 % | tt |
| power (stage.power_mw) at 1.2 V, 27 C | at most 4.0 mW | 1.60 mW | 1.89 mW | ff_cold |
| sndr (adc.sndr_db), model | at least 47 dB | not built | | |
| model_agreement (agree.diff_mv) | at most 0.5 mV | not built | | |
| function_typical, function (stage.res_err_mv) | at most 3.9 mV | 1.59 mV | 2.05 mV | ss_hot |
| cm_phase_margin (loop.cm_pm_deg) | at least 45 deg | 114 deg | 112 deg | ff_cold |
| buffer_phase_margin (tbuf.pm_deg) | at least 60 deg | 85.3 deg | 76.3 deg | ff_cold |
| bias_startup (startup.iref_ratio), 10 ns and 100 us ramps | 0.95 to 1.05 | 0.9998 | 0.9997 | ss_cold |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | |
| ota_dc_gain (stretch, loop.dc_gain_db) | at least 72 dB at ss_hot | 67.3 dB | 64.1 dB | ss_hot, missed |
| sfdr (stretch, adc.sfdr_db), model | at least 60 dB | not built | | |

The project adds its own rows: no decision outside the trip windows in the whole-stage run
(stage.bad_codes, 0 at every corner), a settle run whose long-phase residue lies within
3.9 mV of 2 Vin - D Vref (settle.final_err_mv, at most 1.98 mV from the same tables), a reference selection that stays one-hot, never misses a
decision and never picks a wrong code (select.overlap, select.missing, select.wrong, all 0), and
static operating points within 20 mV of VCM (loop.ocm_mv, at most 6.7 mV, and noise.ocm_mv, at
most 3.5 mV). The verdict is SIGNOFF OPEN, and what is still missing is listed in
signoff/pending.

## Files

| folder | contents |
|---|---|
| xschem/ | the nine leaf cells as xschem schematics: bias, ota, cmfb, mdac, comp, ladder, logic, tmux, tbuf |
| spice/cromdac.spice | the stage, hand-written SPICE that connects the leaves, with estimated wire loads |
| benches/ | ngspice decks, the next-stage copy that loads the residue, and the Python post scripts that turn their tables into figures |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | tests of the measurement scripts |
| doc/ | the design review table, run times and notes on design failures |

## Commands

The project needs ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT` and `signoff`, the
project's sign-off command, which judges every bench at every corner against the locked limits.
Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make sim` | netlists the leaves and runs the whole-stage transient at the typical corner, printing its figures |
| `make test` | the test command: netlists the leaves, runs the measurement tests and `signoff run` on every configuration in signoff/ |
| `signoff sim signoff/cromdac.toml BENCH --corner tt` | one bench at one corner while designing |

CI (`.ci/run`) installs what the checks use, runs `make test` and prints signoff/pending. The
post scripts and tests need numpy and pytest, which the make targets install.
