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

RESULTS_TABLE

## Layout of the project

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

CI (`.ci/run`) installs what the checks use and runs `make test`. Python needs numpy and pytest.
