# Crossings

cromdac.toml here lists the corners that the specification's ranges allow but the locked
configuration does not run: slow and cold, fast and hot at 1.14 V, and slow transistors with
fast passives (and the reverse) at both temperature ends. It has the same library and benches as
signoff/cromdac.toml and no rows, so `signoff sim` prints every figure and judges none. CI never
reads it, because the folder is outside signoff/.

`make crossings` runs each block's shortest bench at these corners, two ngspice runs at a time,
into build/crossings/BENCH. The whole-stage bench takes only the 1.14 V corners because a run
takes about 9 minutes. The results and what they led to are in doc/crossings.rst.

| corner | process | passives | supply | temperature |
|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 V | -40 C |
| ff_hot_low | ff | bcs | 1.14 V | 105 C |
| ss_bcs_hot_low | ss | bcs | 1.14 V | 105 C |
| ss_bcs_cold_low | ss | bcs | 1.14 V | -40 C |
| ss_bcs_hot_high | ss | bcs | 1.26 V | 105 C |
| ss_bcs_cold_high | ss | bcs | 1.26 V | -40 C |
| ff_wcs_hot_low | ff | wcs | 1.14 V | 105 C |
| ff_wcs_cold_low | ff | wcs | 1.14 V | -40 C |
| ff_wcs_hot_high | ff | wcs | 1.26 V | 105 C |
| ff_wcs_cold_high | ff | wcs | 1.26 V | -40 C |

ss_cold is also a corner of the locked configuration. It is kept here so that one table covers
every block at the slow, cold end.

The file also lists tt, ss_hot and ff_cold, with the locked corners' values, so that `make modes`
and `make phase-gap` can run the mode benches and the gap sweep there from the same file. The
project's crossing ss_bcs_hot is ss_bcs_hot_low here. `make modes` writes doc/modes_record.rst,
`make phase-gap` doc/phase_gap.rst and `make integration` doc/integration_record.rst.
