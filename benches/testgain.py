#!/usr/bin/env python3
"""Interstage gain at the test pins, by the tester procedure, against the gain inside the stage."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.table import MeasureError, column, read_columns
from benches.table import sample_figures as table_sample_figures, write_record
from tester.gain import Conversion, GainError, measure, split_fit

# The reading is taken this long before p2e falls, so the copy's sampling edge never reaches it.
READ_AHEAD = 2e-9
LIMIT_PCT = 0.2


def read_table(path):
    return read_columns(path, first="time", increasing=True)


def falling_edges(time, signal, level):
    above = signal > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (signal[edges] - level) / (signal[edges] - signal[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])


def positions(table, level):
    """tsel1 tsel0 as a string ("00" ... "11") at every time point."""
    first = column(table, "v(tsel1)") > level
    second = column(table, "v(tsel0)") > level
    return np.array([f"{int(a)}{int(b)}" for a, b in zip(first, second)])


def calibration(table, level):
    """Pin readings at the end of each calibration position: {position: (tp, tn)}."""
    time = column(table, "time")
    where = positions(table, level)
    changes = list(np.nonzero(where[1:] != where[:-1])[0] + 1) + [len(time)]
    readings = {}
    start = 0
    for end in changes:
        position = where[start]
        read = time[end - 1] - READ_AHEAD
        if position != "00" and read > time[start]:
            readings[position] = tuple(float(np.interp(read, time, column(table, name)))
                                       for name in ("v(tp)", "v(tn)"))
        start = end
    return readings


def conversions(table):
    """One entry per forced conversion read on the residue: (Conversion, internal residue)."""
    time = column(table, "time")
    p1e = column(table, "v(p1e)")
    p2e = column(table, "v(p2e)")
    high = np.max(p1e)
    if high < 0.5:
        raise MeasureError("p1e never rises")
    level = high / 2
    force = [column(table, name) for name in ("v(fen)", "v(fup)", "v(fdn)")]
    vin = column(table, "v(vinp)") - column(table, "v(vinn)")
    tp = column(table, "v(tp)")
    tn = column(table, "v(tn)")
    internal = column(table, "v(voutp)") - column(table, "v(voutn)")
    where = positions(table, level)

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
        read = later[0] - READ_AHEAD
        if not enable or where[np.searchsorted(time, read)] != "00":
            continue
        reading = Conversion(int(up) - int(down), float(np.interp(sample, time, vin)),
                             float(np.interp(read, time, tp)), float(np.interp(read, time, tn)))
        result.append((reading, float(np.interp(read, time, internal))))
    return result


def gain_error(table):
    level = np.max(column(table, "v(p1e)")) / 2
    readings = conversions(table)
    result = measure(calibration(table, level), [reading for reading, _ in readings])
    inside = {id(reading): value for reading, value in readings}
    points = [(reading.code, reading.vin, inside[id(reading)]) for reading in result.kept]
    internal, _, _ = split_fit(points)
    if not 1.0 < internal < 3.0:
        raise MeasureError(f"internal gain {internal:.4g}: the stage does not amplify")
    return 100.0 * (result.gain / internal - 1.0), internal, result


def sample_figures(out):
    """{sample number: figures} from the post logs of a mismatch run, None where a run gave none."""
    return table_sample_figures(out, "testgain", ["err_pct"])


def report(samples, command):
    """The mismatch record in reStructuredText, and whether every sample lies inside the limit."""
    values = [figures["err_pct"] for figures in samples.values() if figures is not None]
    within = sum(abs(value) <= LIMIT_PCT for value in values)
    lines = [
        "Test-path gain over mismatch",
        "============================",
        "",
        f"``testgain.err_pct`` for {len(samples)} fixed-seed mismatch samples at tt, 1.2 V and 27 C, on",
        "the drawn core's C-only extraction and the other leaves' schematics. The tester procedure",
        "computes the gain at the pins from the three calibration positions and the forced-code",
        "readings, and the figure compares it with the gain measured on the residue nodes. Sample N",
        "uses seed N.",
        "",
        f"{within} of {len(samples)} samples lie within +/-{LIMIT_PCT} %.",
    ]
    if values:
        spread = np.std(values, ddof=1) if len(values) > 1 else 0.0
        largest = max(abs(value) for value in values)
        lines.append(f"The mean is {np.mean(values):.3f} %, the standard deviation {spread:.3f} % "
                     f"and the largest magnitude {largest:.3f} %.")
    lines += ["", "The record was made by::", "", f"   {command}", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Sample", "     - err_pct (%)", "     - Internal gain", "     - Gain at the pins",
              "     - DAC step (mV)", "     - Within the limit"]
    for number, figures in samples.items():
        if figures is None:
            lines += [f"   * - {number}", "     - no value", "     -", "     -", "     -", "     - no"]
            continue
        inside = "yes" if abs(figures["err_pct"]) <= LIMIT_PCT else "no"
        cells = [f"{figures['err_pct']:.4f}", f"{figures.get('gain', float('nan')):.5f}",
                 f"{figures.get('gain_pins', float('nan')):.5f}", f"{figures.get('dac_step_mv', float('nan')):.3f}",
                 inside]
        lines += [f"   * - {number}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n", within == len(samples)


def main(argv=None):
    argv = list(argv or [])
    if argv[:1] == ["report"]:
        return write_record(argv, sample_figures, report, "testgain")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        error_pct, internal, result = gain_error(read_table(os.path.join(folder, "testgain.dat")))
    except (MeasureError, GainError) as error:
        print(f"testgain: {error}", file=sys.stderr)
        return 1
    print(f"err_pct = {error_pct:.6g}")
    print(f"gain = {internal:.6g}")
    print(f"gain_pins = {result.gain:.6g}")
    print(f"dac_step_mv = {1e3 * result.dac_step:.6g}")
    print(f"dropped = {result.dropped}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
