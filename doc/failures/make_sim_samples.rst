make sim ran the stage's mismatch samples
=========================================

Once the rows of the stage over mismatch were in ``signoff/cromdac.toml``, ``make sim`` on a fresh
clone with an empty HOME ran four mismatch samples beside the nominal stage run, took 7 minutes of
wall time and 30 CPU minutes, and exited 1 on the mismatch rows, although the nominal run met
every row (commit 7a90b2e plus the boot changes).

Cause
-----

``signoff sim ... --at vdd=1.2 --at temp=27`` runs every row's samples at the moved point, also
those of rows whose corners do not include tt.

Fix
---

The target passes ``--samples 0``, so it runs the one nominal transient that the README promises
(6 minutes on a fresh clone, beside a CI run).
