#!/usr/bin/env python3
"""Comparator trip points from the decision table that benches/trip.sp writes."""
import os
import sys

import numpy as np

try:
    from benches.table import MeasureError, read_columns
except ImportError:
    from table import MeasureError, read_columns

COLUMNS = ["time", "vh", "hp", "hn", "vl", "lp", "ln"]

# a resolved pair has its outputs this far apart (volts); vdd is at least 1.14 V
SPLIT = 0.5

# flips allowed near the trip point: one decision out of order
MAX_CHANGES = 3


def read_table(path):
    return read_columns(path, columns=COLUMNS, min_rows=4)


def decisions(positive, negative):
    """1 where the positive output won, 0 where the negative one did."""
    split = positive - negative
    if np.any(np.abs(split) < SPLIT):
        first = int(np.argmax(np.abs(split) < SPLIT))
        raise MeasureError(f"decision {first} unresolved: outputs {positive[first]:.3f} and {negative[first]:.3f} V")
    return (split > 0).astype(int)


def trip_point(inputs, decided):
    """Midway between the highest input decided low and the lowest decided high."""
    order = np.argsort(inputs, kind="stable")
    x = np.asarray(inputs, dtype=float)[order]
    d = np.asarray(decided)[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two decisions at the same input")
    if d[0] != 0 or d[-1] != 1:
        raise MeasureError("no low-to-high transition inside the ramp")
    changes = int(np.count_nonzero(np.diff(d)))
    if changes > MAX_CHANGES:
        raise MeasureError(f"decisions change {changes} times along the ramp")
    last_low = x[d == 0].max()
    first_high = x[d == 1].min()
    return 0.5 * (last_low + first_high)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "trip.dat"))
        high = trip_point(table["vh"], decisions(table["hp"], table["hn"]))
        low = trip_point(table["vl"], decisions(table["lp"], table["ln"]))
    except MeasureError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print(f"hi_mv = {1e3 * high:.3f}")
    print(f"lo_mv = {1e3 * low:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
