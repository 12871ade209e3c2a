#!/usr/bin/env python3
"""Power of the rate bench at 40 MS/s and at 20 MS/s, and their ratio."""
import os
import sys

import numpy as np

try:
    from benches import sequence
    from benches.residue import power_mw, read_table
    from benches.table import MeasureError, column
except ImportError:
    import sequence
    from residue import power_mw, read_table
    from table import MeasureError, column

# table written with half low and with half high, and the period of each
RUNS = {"full": ("rate_0.dat", sequence.PERIOD_NS, False),
        "half": ("rate_1.dat", sequence.HALF_RATE_PERIOD_NS, True)}


def window(period_ns):
    """Start and end of the judged conversions, in ns."""
    spans = [t for c, t in zip(sequence.RATE, sequence.instants(sequence.RATE, period_ns)) if c.role]
    return spans[0].start, spans[-1].end


def run_power(table, period_ns, half_high):
    supply = float(np.max(column(table, "v(vsup)")))
    level = float(np.mean(column(table, "v(half)")))
    if half_high != (level > supply / 2):
        raise MeasureError(f"half pin at {level:.3g} V in the run that should have it {'high' if half_high else 'low'}")
    start, end = window(period_ns)
    if column(table, "time")[-1] < end * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"run ends before {end:g} ns")
    return power_mw(table, start, end)


def rate_figures(tables):
    full = run_power(tables["full"], *RUNS["full"][1:])
    half = run_power(tables["half"], *RUNS["half"][1:])
    if full <= 0:
        raise MeasureError("no power at 40 MS/s")
    return {"full_mw": full, "half_mw": half, "half_pct": 100 * half / full}


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tables = {name: read_table(os.path.join(folder, path)) for name, (path, _, _) in RUNS.items()}
        figures = rate_figures(tables)
    except (MeasureError, OSError, ValueError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
