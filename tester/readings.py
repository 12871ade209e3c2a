"""Gain, DAC step and trip points from a tester's readings file, judged against the specification."""
import argparse
import csv
import math
import sys
from pathlib import Path

from tester import checks
from tester.checks import CheckError
from tester.gain import POSITIONS, Conversion, GainError, measure
from tester.trip import TripError, trip_points

COLUMNS = ("kind", "position", "code", "vin", "tp", "tn", "dh", "dl")

# cells that each kind of reading fills, every other cell left empty
FILLED = {
    "calibration": ("position", "tp", "tn"),
    "conversion": ("code", "vin", "tp", "tn"),
    "decision": ("vin", "dh", "dl"),
}


class ReadingsError(ValueError):
    pass


def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ReadingsError(f"{where}: {name} {text!r} is not a number")
    if not math.isfinite(value):
        raise ReadingsError(f"{where}: {name} {text!r} is not finite")
    return value


def whole(text, name, allowed, where):
    value = number(text, name, where)
    if value not in allowed:
        raise ReadingsError(f"{where}: {name} {text!r} is not one of {', '.join(map(str, allowed))}")
    return int(value)


def header_columns(header, path):
    header = [name.strip() for name in header]
    if len(header) == 1 and ";" in header[0]:
        raise ReadingsError(f"{path}: header {header[0]!r} is one cell (the file must be comma separated)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    missing = [name for name in COLUMNS if name not in header]
    unknown = [name for name in header if name not in COLUMNS]
    problems = []
    if missing:
        problems.append(f"lacks {', '.join(missing)}")
    if unknown:
        problems.append(f"has unknown column{'s' if len(unknown) > 1 else ''} {', '.join(map(repr, unknown))}")
    if repeated:
        problems.append(f"repeats {', '.join(repeated)}")
    if problems:
        raise ReadingsError(f"{path}: header {' and '.join(problems)} (it must name {','.join(COLUMNS)})")
    return header


def read(path):
    """Readings grouped by kind: {"calibration": {position: (tp, tn)}, "conversion": [...], "decision": [...]}."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise ReadingsError(f"{path}: {(error.strerror or str(error)).lower()}")

    if raw.startswith((b"\xff\xfe", b"\xfe\xff")):
        raise ReadingsError(f"{path}: UTF-16 text (save the file as UTF-8 or plain CSV)")

    # spreadsheets often save UTF-8 with a byte-order mark, which utf-8-sig drops
    try:
        text = raw.decode("utf-8-sig")
    except UnicodeDecodeError:
        raise ReadingsError(f"{path}: not a text file")
    rows = csv.reader(line for line in text.splitlines() if line.strip())
    header = next(rows, None)
    if header is None:
        raise ReadingsError(f"{path}: empty file")
    header = header_columns(header, path)

    readings = {"calibration": {}, "conversion": [], "decision": []}
    for line, row in enumerate(rows, start=2):
        where = f"{path} line {line}"
        if len(row) != len(header):
            raise ReadingsError(f"{where}: {len(row)} cells for {len(header)} columns")
        cells = {name: cell.strip() for name, cell in zip(header, row)}
        kind = cells["kind"]
        if kind not in FILLED:
            raise ReadingsError(f"{where}: kind {kind!r} is not one of {', '.join(FILLED)}")
        for name in COLUMNS[1:]:
            if (name in FILLED[kind]) != bool(cells[name]):
                state = "is empty" if name in FILLED[kind] else "must be empty"
                raise ReadingsError(f"{where}: {name} {state} in a {kind} reading")

        if kind == "calibration":
            position = cells["position"]
            if position not in POSITIONS:
                raise ReadingsError(f"{where}: position {position!r} is not one of {', '.join(POSITIONS)}")
            if position in readings["calibration"]:
                raise ReadingsError(f"{where}: position {position} read twice")
            readings["calibration"][position] = pins(cells, where)
        elif kind == "conversion":
            readings["conversion"].append(Conversion(
                whole(cells["code"], "code", (-1, 0, 1), where),
                checks.vin(number(cells["vin"], "vin", where), where), *pins(cells, where)))
        else:
            readings["decision"].append((checks.vin(number(cells["vin"], "vin", where), where),
                                         whole(cells["dh"], "dh", (0, 1), where),
                                         whole(cells["dl"], "dl", (0, 1), where)))
    return readings


def pins(cells, where):
    return tuple(checks.pin(number(cells[name], name, where), name, where) for name in ("tp", "tn"))


def figures(readings):
    """Every figure that the readings give, as (name, value, format)."""
    out = []
    if readings["calibration"] or readings["conversion"]:
        if not readings["conversion"]:
            raise ReadingsError("calibration readings without forced-code conversions give no gain")
        checks.calibration(readings["calibration"])
        result = measure(readings["calibration"], readings["conversion"])
        checks.gain(result.gain, result.dac_step)
        out += [("gain", result.gain, ".5f"),
                ("gain_positive", result.gain_positive, ".5f"),
                ("gain_negative", result.gain_negative, ".5f"),
                ("dac_step_mv", 1e3 * result.dac_step, ".2f"),
                ("dropped", result.dropped, "d")]
    if readings["decision"]:
        vin, dh, dl = zip(*readings["decision"])
        checks.decisions(vin, dh, dl)
        trip = trip_points(vin, dh, dl)
        checks.trip(trip.high, trip.low)
        out += [("trip_high_mv", 1e3 * trip.high, ".1f"),
                ("trip_low_mv", 1e3 * trip.low, ".1f"),
                ("flips", trip.flips, "d")]
    if not out:
        raise ReadingsError("no readings")
    return out


DESCRIPTION = """\
Gain, DAC step and trip points of one stage from a tester's readings file, and a pass or fail
against the specification's trip windows (65 to 185 mV and -185 to -65 mV). Readings are in
volts and vin is the differential input. The gain is read at 1.2 V and 27 C with the 1 MHz test
clock and 10 pF on each pin, where it lies within 0.2 % of the stage's own gain; the
specification sets no window on the gain itself. Readings that no working stage gives (a gain
far from 2, a DAC step far from Vref, a trip point outside the redundancy) fail with the likely
setup mistake."""

EPILOG = "exit status: 0 pass, 1 fail or unusable readings, 2 usage"


def parser():
    command = argparse.ArgumentParser(prog="python3 -m tester", description=DESCRIPTION, epilog=EPILOG,
                                      formatter_class=argparse.RawDescriptionHelpFormatter)
    command.add_argument("readings", metavar="READINGS.csv", help="readings file (columns "
                         + ",".join(COLUMNS) + ")")
    return command


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code
    try:
        results = figures(read(arguments.readings))
    except (ReadingsError, GainError, TripError, CheckError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    for name, value, form in results:
        print(f"{name} = {value:{form}}")

    judged = checks.verdicts(results)
    passed = all(verdict[-1] for verdict in judged)
    for name, value, low, high, ok in judged:
        print(f"{name}: {'pass' if ok else 'FAIL'} ({value:.1f} against {low:g} to {high:g})")
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1
