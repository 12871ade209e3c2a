"""Gain, DAC step and trip points from a tester's readings file."""
import csv
import math
import sys
from pathlib import Path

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


def read(path):
    """Readings grouped by kind: {"calibration": {position: (tp, tn)}, "conversion": [...], "decision": [...]}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadingsError(f"{path}: {(error.strerror or str(error)).lower()}")
    except UnicodeDecodeError:
        raise ReadingsError(f"{path}: not a text file")
    rows = csv.reader(line for line in text.splitlines() if line.strip())
    header = next(rows, None)
    if header is None:
        raise ReadingsError(f"{path}: empty file")
    header = [name.strip() for name in header]
    if sorted(header) != sorted(COLUMNS):
        raise ReadingsError(f"{path}: header must name the columns {','.join(COLUMNS)}")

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
            readings["calibration"][position] = (number(cells["tp"], "tp", where), number(cells["tn"], "tn", where))
        elif kind == "conversion":
            readings["conversion"].append(Conversion(
                whole(cells["code"], "code", (-1, 0, 1), where), number(cells["vin"], "vin", where),
                number(cells["tp"], "tp", where), number(cells["tn"], "tn", where)))
        else:
            readings["decision"].append((number(cells["vin"], "vin", where),
                                         whole(cells["dh"], "dh", (0, 1), where),
                                         whole(cells["dl"], "dl", (0, 1), where)))
    return readings


def figures(readings):
    """Every figure that the readings give, as (name, value, format)."""
    out = []
    if readings["calibration"] or readings["conversion"]:
        if not readings["conversion"]:
            raise ReadingsError("calibration readings without forced-code conversions give no gain")
        result = measure(readings["calibration"], readings["conversion"])
        out += [("gain", result.gain, ".5f"),
                ("gain_positive", result.gain_positive, ".5f"),
                ("gain_negative", result.gain_negative, ".5f"),
                ("dac_step_mv", 1e3 * result.dac_step, ".2f"),
                ("dropped", result.dropped, "d")]
    if readings["decision"]:
        vin, dh, dl = zip(*readings["decision"])
        trip = trip_points(vin, dh, dl)
        out += [("trip_high_mv", 1e3 * trip.high, ".1f"),
                ("trip_low_mv", 1e3 * trip.low, ".1f"),
                ("flips", trip.flips, "d")]
    if not out:
        raise ReadingsError("no readings")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tester READINGS.csv", file=sys.stderr)
        return 2
    try:
        for name, value, form in figures(read(argv[0])):
            print(f"{name} = {value:{form}}")
    except (ReadingsError, GainError, TripError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    return 0
