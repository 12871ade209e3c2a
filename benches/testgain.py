#!/usr/bin/env python3
"""Interstage gain at the test pins against the gain inside the stage, from forced-code readings."""
import os
import sys

import numpy as np

try:
    from benches.table import MeasureError, column, read_columns
except ImportError:
    from table import MeasureError, column, read_columns

# The reading is taken this long before p2e falls, so the copy's sampling edge never reaches it.
READ_AHEAD = 2e-9
MIN_SPAN = 0.01


def read_table(path):
    return read_columns(path, first="time", increasing=True)


def falling_edges(time, signal, level):
    above = signal > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (signal[edges] - level) / (signal[edges] - signal[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])


def conversions(table):
    """One entry per forced conversion: (code, vin, pins, internal)."""
    time = column(table, "time")
    p1e = column(table, "v(p1e)")
    p2e = column(table, "v(p2e)")
    high = np.max(p1e)
    if high < 0.5:
        raise MeasureError("p1e never rises")
    level = high / 2
    force = [column(table, name) for name in ("v(fen)", "v(fup)", "v(fdn)")]
    vin = column(table, "v(vinp)") - column(table, "v(vinn)")
    pins = column(table, "v(tp)") - column(table, "v(tn)")
    internal = column(table, "v(voutp)") - column(table, "v(voutn)")

    samples = falling_edges(time, p1e, level)
    ends = falling_edges(time, p2e, level)
    result = []
    for index, sample in enumerate(samples):
        later = ends[ends > sample]
        if len(later) == 0:
            break
        if index + 1 < len(samples) and later[0] > samples[index + 1]:
            raise MeasureError(f"no p2e after the sample at {sample:.4g} s")
        enable, up, down = (np.interp(sample, time, line) > level for line in force)
        if not enable:
            continue
        code = int(up) - int(down)
        read = later[0] - READ_AHEAD
        result.append((code, float(np.interp(sample, time, vin)),
                       float(np.interp(read, time, pins)), float(np.interp(read, time, internal))))
    return result


def group_slopes(readings):
    """Slopes of pins and internal against vin for each group of one code and one residue sign."""
    groups = {}
    for code, vin, pins, internal in readings:
        groups.setdefault((code, internal > 0), []).append((vin, pins, internal))
    slopes = {}
    for key, members in sorted(groups.items()):
        data = np.array(members)
        if len(data) < 2 or np.ptp(data[:, 0]) < MIN_SPAN:
            continue
        slopes[key] = (np.polyfit(data[:, 0], data[:, 1], 1)[0], np.polyfit(data[:, 0], data[:, 2], 1)[0])
    signs = {positive for _, positive in slopes}
    if signs != {True, False}:
        raise MeasureError("need a fitted group of each residue sign")
    return slopes


def test_gain(readings):
    slopes = group_slopes(readings)
    pins = np.mean([pin for pin, _ in slopes.values()])
    internal = np.mean([inner for _, inner in slopes.values()])
    if not 1.0 < internal < 3.0:
        raise MeasureError(f"internal gain {internal:.4g}: the stage does not amplify")
    return 100.0 * (pins / internal - 1.0), internal, pins


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        readings = conversions(read_table(os.path.join(folder, "testgain.dat")))
        error_pct, internal, pins = test_gain(readings)
    except MeasureError as error:
        print(f"testgain: {error}", file=sys.stderr)
        return 1
    print(f"err_pct = {error_pct:.6g}")
    print(f"gain = {internal:.6g}")
    print(f"gain_pins = {pins:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
