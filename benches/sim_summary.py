#!/usr/bin/env python3
"""Figures of one signoff sim run, its time, and where each cell's netlist came from."""
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) (\S+(?: \S+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")


class SummaryError(Exception):
    pass


def figures(log_text):
    """[(bench and point, [(name, value)])] from signoff's 'BENCH CORNER: name=value, ...' lines."""
    runs = []
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            pairs = [pair.split("=", 1) for pair in match.group(3).split(", ")]
            runs.append((f"{match.group(1)} {match.group(2)}", pairs))
    if not runs:
        raise SummaryError("the log holds no figures")
    return runs


def subcircuits(path):
    names = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.append(words[1])
    return names


def sources(out, schematic_folder):
    """{source: [cells]} from the netlists that signoff gathered for the run under OUT."""
    netlists = Path(out) / "netlists"
    if not netlists.is_dir():
        raise SummaryError(f"no netlists under {out}")
    found = {"extracted": [], "schematic": [], "kit": [], "deck": []}
    for path in sorted(netlists.glob("*.spice")):
        first = path.read_text().splitlines()[:1]
        name = path.name.split(".")[0]
        if path.name.endswith(".schematic.spice"):
            if not name.startswith("sg13g2_"):
                found["schematic"].append(name)
        elif first and "extracted" in first[0]:
            inside = [child for child in subcircuits(Path(schematic_folder) / f"{name}.spice") if child != name]
            found["extracted"].append(f"{name} ({', '.join(inside)})" if inside else name)
        else:
            raise SummaryError(f"{path}: neither a schematic nor an extraction")
    found["kit"] = sorted(path.stem for path in (netlists / "kit").glob("*.spice"))

    # subcircuits that the deck defines itself, such as the next-stage copy
    for deck in sorted(Path(out).glob("spec/*/*/run.sp")):
        found["deck"] = subcircuits(deck)
        break
    if not found["extracted"] and not found["schematic"]:
        raise SummaryError(f"no cell netlists under {netlists}")
    return found


def report(log_text, out, seconds, schematic_folder="build/xschem"):
    lines = []
    for point, pairs in figures(log_text):
        lines.append(f"{point}: one run, {int(seconds) // 60} min {int(seconds) % 60} s")
        lines += [f"  {name} = {value}" for name, value in pairs]
    found = sources(out, schematic_folder)
    lines.append("from the drawn layout's extraction: " + (", ".join(found["extracted"]) or "none"))
    lines.append("from their schematics, with estimated wire loads: " + (", ".join(found["schematic"]) or "none"))
    if found["kit"]:
        lines.append(f"kit standard cells: {len(found['kit'])} ({', '.join(found['kit'])})")
    if found["deck"]:
        lines.append("defined in the deck and its includes: " + ", ".join(found["deck"]))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: sim_summary.py LOG OUT SECONDS", file=sys.stderr)
        return 2
    try:
        text = Path(argv[0]).read_text()
        print(report(text, argv[1], float(argv[2])))
    except (OSError, ValueError, SummaryError) as error:
        print(f"sim_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
