"""Tables that the decks write with wrdata (set wr_singlescale, set wr_vecnames)."""
import glob
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_rows(path, min_rows=2):
    """Header names and rows of numbers; any gap, text or non-finite value fails."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, expected at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return names, data


def read_columns(path, columns=None, first=None, min_rows=2, increasing=False, ordered=False):
    """Named columns of a table whose header is exactly `columns`, or starts with `first`.

    increasing asks for a strictly increasing first column, ordered for one that never goes back.
    """
    names, data = read_rows(path, min_rows)
    if columns is not None and names != list(columns):
        raise MeasureError(f"{path}: expected columns {' '.join(columns)}, got {' '.join(names)}")
    if first is not None and names[0] != first:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {first}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    steps = np.diff(data[:, 0])
    if increasing and np.any(steps <= 0):
        raise MeasureError(f"{path}: {names[0]} not increasing")
    if ordered and np.any(steps < 0):
        raise MeasureError(f"{path}: {names[0]} goes backwards")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def sample_figures(out, bench, required):
    """{sample number: figures} from the post logs of a mismatch run of one bench, None where a
    run gave no figure or lacks one of the required names."""
    folders = glob.glob(os.path.join(out, "spec", bench, "*_sample_*"))
    if not folders:
        raise MeasureError(f"no mismatch samples under {out}")
    samples = {}
    for folder in folders:
        number = int(re.search(r"_sample_(\d+)$", folder).group(1))
        figures = {}
        try:
            with open(os.path.join(folder, "post.log")) as handle:
                for line in handle:
                    name, equals, value = line.partition(" = ")
                    if equals:
                        figures[name.strip()] = float(value)
        except (OSError, ValueError):
            figures = {}
        samples[number] = figures if all(name in figures for name in required) else None
    return dict(sorted(samples.items()))


def write_record(argv, read_samples, report, name):
    """`NAME.py report OUT DOC COMMAND`: a mismatch run's samples into a document; exit 1 when a
    sample fails or cannot be read."""
    if len(argv) != 4:
        print(f"usage: {name}.py report OUT DOC COMMAND", file=sys.stderr)
        return 2
    try:
        text, passed = report(read_samples(argv[1]), argv[3])
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    return 0 if passed else 1
