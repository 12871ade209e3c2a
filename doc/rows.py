#!/usr/bin/env python3
"""Writes doc/rows.rst, the datasheet's table of every row, from the spec/table.md and values.csv of a signoff run."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cromdac.toml"

# what each bench simulates: the drawn core's C-only extraction where a deck instantiates the
# core, the leaves' schematics elsewhere
SOURCES = {
    "stage": "extracted core",
    "settle": "extracted core",
    "testgain": "extracted core",
    "loop": "extracted core",
    "noise": "extracted core, estimate from .noise plus kT/C",
    "startup": "extracted core",
    "select": "schematic",
    "trip": "schematic",
    "tbuf": "schematic",
    "agree": "model against extracted core",
    "adc": "model, stage 1 from extracted-core decks",
    "logic": "RTL, synthesised netlist",
    "flow": "routed controller",
    "spec": "extracted core",
    "cmstar": "bias schematic and extracted core",
    "nyquist": "extracted core",
    "stage_half": "extracted core",
    "settle_half": "extracted core",
    "loop_half": "extracted core",
    "noise_half": "extracted core, estimate from .noise plus kT/C",
    "rate": "extracted core",
    "pd": "extracted core",
    "wake": "extracted core",
}

# benches that run on no process corner, where signoff's table names tt
NO_CORNER = {"logic": "no corner (RTL in Icarus)", "flow": "slow and fast libraries"}

STATUS_WORDS = ("met", "missed", "not measured")


class RowsError(Exception):
    pass


def configured_rows(config_path=CONFIG):
    """Every [[spec]] row of the configuration and its includes, in order."""
    def load(path):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        found = []
        for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            found += load(ROOT / included)
        return found + data.get("spec", [])
    rows = load(config_path)
    for row in rows:
        if "about" not in row or "figure" not in row:
            raise RowsError(f"row {row.get('name')} has no about or no figure")
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        raise RowsError(f"row {row['name']} has no limit")
    if row.get("statistic"):
        text += f", {row['statistic']} of {row.get('samples', '?')} samples"
    return text


def read_table(path):
    """Cells of signoff's table.md, a dictionary a line, keyed by the header."""
    try:
        lines = [line.strip() for line in open(path) if line.strip().startswith("|")]
    except OSError as error:
        raise RowsError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise RowsError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Worst", "Where", "Least", "Greatest", "Status"):
        if needed not in header:
            raise RowsError(f"{path}: no column {needed}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RowsError(f"{path}: line with {len(cells)} cells under {len(header)} columns")
        found.append(dict(zip(header, cells)))
    return found


def read_values(path):
    """{row name: [(where, value)]} from the spec/values.csv of the same run."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RowsError(f"cannot read {path}: {error}")
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise RowsError(f"{path}: no row, where and value columns")
    found = {}
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise RowsError(f"{path}: row {record['row']}: value '{record['value']}' is not a number")
        found.setdefault(record["row"], []).append((record["where"], value))
    return found


def typical_text(values, unit):
    """The figures at tt (both ends for a 3-sigma row), or '-' for a row that does not run there."""
    at_tt = [value for where, value in values if where.replace(",", " ").split()[:1] == ["tt"]]
    if not at_tt:
        return "-"
    unit = f" {unit}" if unit else ""
    if len(at_tt) == 1:
        return f"{at_tt[0]:.4g}{unit}"
    return f"{min(at_tt):.4g} to {max(at_tt):.4g}{unit}"


def joined(rows, table, values=None):
    """One entry a configured row, with the run's cells; a row absent from the run is an error."""
    by_about = {}
    for line in table:
        by_about.setdefault(line["Row"], []).append(line)
    entries = []
    for row in rows:
        lines = by_about.get(row["about"], [])
        if len(lines) != 1:
            raise RowsError(f"row {row['name']}: {len(lines)} lines in the run's table")
        line = lines[0]
        if not line["Status"].startswith(STATUS_WORDS):
            raise RowsError(f"row {row['name']}: status '{line['Status']}' not understood")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise RowsError(f"row {row['name']}: no source known for bench {bench}")
        entries.append({"name": row["name"], "figure": row["figure"], "limit": limit_text(row),
                        "worst": line["Worst"], "where": NO_CORNER.get(bench, line["Where"]),
                        "range": f"{line['Least']} to {line['Greatest']}",
                        "typical": typical_text((values or {}).get(row["name"], []), row.get("unit")),
                        "status": line["Status"].replace(" on the schematic", "").replace(" on the layout", ""),
                        "source": SOURCES[bench]})
    return entries


def write(entries, out, run):
    columns = [("Row", "name"), ("Figure", "figure"), ("Limit", "limit"), ("Typical (tt)", "typical"),
               ("Worst", "worst"), ("Where", "where"),
               ("Least to greatest", "range"), ("Status", "status"), ("Source", "source")]
    lines = [".. Generated by doc/rows.py from the spec/table.md and spec/values.csv of a signoff run. Do not edit.", "",
             f"Figures from ``{run}``.", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(title for title, _ in columns))
    for entry in entries:
        lines.append("   * - " + "\n     - ".join(entry[key] or "-" for _, key in columns))
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a whole signoff run of signoff/cromdac.toml")
    parser.add_argument("values", help="spec/values.csv of the same run")
    parser.add_argument("--run", required=True, help="the command that made the table, quoted in the output")
    parser.add_argument("--out", default=str(ROOT / "doc" / "rows.rst"))
    args = parser.parse_args(argv)
    try:
        write(joined(configured_rows(), read_table(args.table), read_values(args.values)), args.out, args.run)
    except RowsError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
