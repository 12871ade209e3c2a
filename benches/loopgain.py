#!/usr/bin/env python3
"""Phase margin and DC gain from loop-gain tables written by ngspice's wrdata.

A table has a header line (set wr_vecnames, set wr_singlescale) and columns
frequency, re, im for one complex vector. The return ratio T is the Tian
probe's, so a stable negative-feedback loop starts near 0 degrees at DC.
"""
import argparse
import math
import os
import sys

import numpy as np

try:
    from benches.table import MeasureError, read_rows
except ImportError:
    from table import MeasureError, read_rows


def read_complex(path):
    names, data = read_rows(path)
    if len(names) != 3 or names[0] != "frequency":
        raise MeasureError(f"{path}: expected 'frequency re im' columns, got {names}")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency not increasing")
    return frequency, data[:, 1] + 1j * data[:, 2]


def unwrapped_phase_deg(response):
    return np.degrees(np.unwrap(np.angle(response)))


def phase_margin(frequency, loop):
    """Margin at the first unity crossing of |T|, phase followed from DC."""
    magnitude = np.abs(loop)
    phase = unwrapped_phase_deg(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 45.0:
        raise MeasureError(f"loop phase at DC is {phase[0]:.1f} deg: not negative feedback")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1")
    k = below[0]
    # interpolate on log|T| against log f
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing = 10 ** (x0 + share * (x1 - x0))
    return 180.0 + crossing_phase, crossing


def dc_gain_db(frequency, response):
    return 20.0 * math.log10(abs(response[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pm", action="append", default=[], metavar="NAME=FILE[,FILE...]")
    parser.add_argument("--ugf", action="append", default=[], metavar="NAME=FILE[,FILE...]")
    parser.add_argument("--gain", action="append", default=[], metavar="NAME=FILE[,FILE...]")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for kind, items in (("pm", args.pm), ("ugf", args.ugf), ("gain", args.gain)):
            for item in items:
                name, _, path = item.partition("=")
                if not name or not path:
                    raise MeasureError(f"bad argument {item!r}")
                values = []
                # several tables under one name: the worst of them
                for part in path.split(","):
                    frequency, response = read_complex(os.path.join(folder, part))
                    if kind == "pm":
                        values.append(phase_margin(frequency, response)[0])
                    elif kind == "ugf":
                        values.append(phase_margin(frequency, response)[1] / 1e6)
                    else:
                        values.append(dc_gain_db(frequency, response))
                value = min(values)
                print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
