#!/usr/bin/env python3
"""Overlapping, missing and wrong reference-switch selections from benches/select.sp."""
import os
import sys

import numpy as np

try:
    from benches.table import MeasureError, read_columns
except ImportError:
    from table import MeasureError, read_columns

COLUMNS = ["time", "ph1", "ph2", "fen", "fup", "fdn", "hp", "hn", "lp", "ln",
           "ap", "ap_n", "an", "an_n", "bp", "bp_n", "bn", "bn_n"]

# (PMOS gate to vrefp, NMOS gate to vrefn) of each Cs half
HALVES = {
    "positive a": ("ap_n", "an"),
    "positive b": ("bp_n", "bn"),
    "negative a": ("an_n", "ap"),
    "negative b": ("bn_n", "bp"),
}

# a switch counts as on once its gate is 30% of the supply away from its off rail
ON_SHARE = 0.3

# a comparator output is a clean level within 20% of a rail
RAIL_SHARE = 0.2

# the selection is judged this long before the end of each p2 phase (seconds)
LATE = 0.3e-9

# the force lines are read this long before p1 falls
BEFORE_P1_FALLS = 0.05e-9


def read_table(path):
    return read_columns(path, columns=COLUMNS, min_rows=10, increasing=True)


def supply(table):
    vdd = float(np.max(table["ph2"]))
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"ph2 peaks at {vdd:.3f} V: no supply-level phase")
    return vdd


def on_states(table, vdd):
    """For each half, booleans over time: PMOS on, NMOS on."""
    states = {}
    for half, (pmos, nmos) in HALVES.items():
        states[half] = (table[pmos] < (1 - ON_SHARE) * vdd, table[nmos] > ON_SHARE * vdd)
    return states


def count_overlaps(states):
    count = 0
    for pmos_on, nmos_on in states.values():
        both = (pmos_on & nmos_on).astype(int)
        count += int(both[0]) + int(np.count_nonzero(np.diff(both) == 1))
    return count


def intervals(time, signal, level, whole=True):
    """(start, end) of each stretch where signal is above level; whole keeps only
    those that start and end inside the table."""
    high = (signal > level).astype(int)
    edges = np.diff(high)
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        ends.append(time[-1])
    if len(starts) != len(ends):
        raise MeasureError("phase edges do not pair up")
    pairs = list(zip(starts, ends))
    if whole:
        pairs = [(start, end) for start, end in pairs if start > time[0] and end < time[-1]]
    return pairs


def at(table, name, moment):
    return float(np.interp(moment, table["time"], table[name]))


def comparator_code(table, moment, vdd):
    """Decode of the comparator outputs, or None before a valid decision."""
    def level(name):
        value = at(table, name, moment)
        if value > (1 - RAIL_SHARE) * vdd:
            return 1
        if value < RAIL_SHARE * vdd:
            return 0
        return None

    hp, hn, lp, ln = (level(name) for name in ("hp", "hn", "lp", "ln"))
    high_above = hp == 1 and hn == 0
    high_below = hp == 0 and hn == 1
    low_above = lp == 1 and ln == 0
    low_below = lp == 0 and ln == 1
    if high_above:
        return 1
    if low_below:
        return -1
    if high_below and low_above:
        return 0
    return None


def forced_code(table, moment, vdd):
    """Code forced by the lines retimed at moment, or None when fen is low."""
    fen, fup, fdn = (at(table, name, moment) > vdd / 2 for name in ("fen", "fup", "fdn"))
    if not fen:
        return None
    if fup and not fdn:
        return 1
    if fdn and not fup:
        return -1
    return 0


def selected_code(states, index):
    """Code shown by the switches at one time index, None when a half is open."""
    codes = {}
    for half, (pmos_on, nmos_on) in states.items():
        if pmos_on[index] and not nmos_on[index]:
            codes[half] = "p"
        elif nmos_on[index] and not pmos_on[index]:
            codes[half] = "n"
        else:
            codes[half] = None
    if None in codes.values():
        return None
    positive = codes["positive a"] + codes["positive b"]
    negative = codes["negative a"] + codes["negative b"]
    mirrored = {"pp": "nn", "pn": "np", "nn": "pp"}
    if positive not in mirrored or mirrored[positive] != negative:
        return "bad"
    return {"pp": 1, "pn": 0, "nn": -1}[positive]


def judge(table):
    """overlap: moments at which both switches of one Cs half are on. missing: p2 phases
    that end with a valid or forced code and no selection. wrong: a selection that
    differs from that code, or one without a code."""
    vdd = supply(table)
    time = table["time"]
    states = on_states(table, vdd)
    overlap = count_overlaps(states)
    phases = intervals(time, table["ph2"], vdd / 2)
    p1_ends = [end for _, end in intervals(time, table["ph1"], vdd / 2, whole=False)]
    if len(phases) < 2:
        raise MeasureError("fewer than two whole p2 phases")
    missing = wrong = 0
    for start, end in phases:
        moment = end - LATE
        earlier = [p1_end for p1_end in p1_ends if p1_end < start]
        if not earlier:
            raise MeasureError(f"no p1 phase before the p2 phase at {start * 1e9:.2f} ns")
        expected = forced_code(table, earlier[-1] - BEFORE_P1_FALLS, vdd)
        if expected is None:
            expected = comparator_code(table, moment, vdd)
        shown = selected_code(states, int(np.searchsorted(time, moment)))
        if expected is not None and shown is None:
            missing += 1
        elif shown != expected:
            wrong += 1
    return overlap, missing, wrong


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        overlap, missing, wrong = judge(read_table(os.path.join(folder, "select.dat")))
    except MeasureError as error:
        print(f"select: {error}", file=sys.stderr)
        return 1
    print(f"overlap = {overlap}")
    print(f"missing = {missing}")
    print(f"wrong = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
