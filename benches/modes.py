#!/usr/bin/env python3
"""Record of bench runs outside CI (make modes, phase-gap, integration).

usage: modes.py [--title TEXT] [--about TEXT] [--judge-as BENCH] OUTPUT SOURCE RUN...
RUN is BENCH:FOLDER:CORNER,CORNER[:NOTE]. Each figure that a run's post printed is judged
against the limits of every row of signoff/cromdac.toml (and its included limits) on that figure,
unless NOTE starts with "printed", which marks conditions that no row holds. --judge-as takes
the limits of another bench's rows, for a deck that is that bench with one parameter moved. The record is
written even when runs fail, and the exit status is 1 when any run gave no figure or missed a
limit.
"""
import os
import re
import sys
import textwrap
import tomllib

USAGE = __doc__.split("\n")[2]
TITLE = "Mode benches outside CI"
ABOUT = "The mode benches at the corners and crossings that CI does not run."
CONFIG = "signoff/cromdac.toml"
BENCHES = "crossings/cromdac.toml"


class RecordError(Exception):
    pass


def limits(config_path):
    """{figure: [(row, min, max)]} over the configuration and the file it includes."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    specs = list(config.get("spec", []))
    include = config.get("include")
    if include:
        with open(include, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    table = {}
    for spec in specs:
        table.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return table


def benches_with_post(config_path):
    """Names of the benches that have a post script in the configuration that ran them."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    return {bench["name"] for bench in config.get("bench", []) if "post" in bench}


def parse_run(text):
    """BENCH:FOLDER:CORNERS[:NOTE] into its four parts."""
    parts = text.split(":", 3)
    if len(parts) < 3 or not all(parts[:3]):
        raise RecordError(f"{text}: expected BENCH:FOLDER:CORNER,CORNER[:NOTE]")
    bench, folder, corners = parts[:3]
    note = parts[3] if len(parts) == 4 else ""
    return bench, folder, corners.split(","), note


DECK_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")


def deck_figures(folder):
    """Figures that the deck itself echoed into run.log as 'name = number'."""
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            lines = [line.strip() for line in handle]
    except OSError:
        raise RecordError("no run.log")
    figures = {}
    for line in lines:
        match = DECK_FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"unreadable figure: {line}")
    return figures


def post_figures(folder, has_post):
    """Figures of the run in FOLDER (the deck's own, then its post's), or RecordError with the reason."""
    if not os.path.isdir(folder):
        raise RecordError("no run folder")
    figures = deck_figures(folder)
    path = os.path.join(folder, "post.log")
    if not has_post:
        if not figures:
            raise RecordError("no figure in run.log")
        return figures
    if not os.path.exists(path):
        raise RecordError("no post.log, the simulation gave no table (see run.log)")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            raise RecordError(line)
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"unreadable figure: {line}")
    if not figures:
        raise RecordError("post.log holds no figure")
    return figures


def judge(bench, figures, table):
    """[(figure, value, verdict)], verdict naming each row missed or 'met'."""
    result = []
    for name, value in figures.items():
        rows = table.get(f"{bench}.{name}", [])
        missed = [row for row, low, high in rows
                  if (low is not None and value < low) or (high is not None and value > high)]
        if not rows:
            verdict = "no row"
        elif missed:
            verdict = "misses " + ", ".join(missed)
        else:
            verdict = "met"
        result.append((name, value, verdict))
    return result


def record(runs, table, with_post, judge_as=None):
    """[(bench, corner, note, judged or None, reason)] and whether every run met its limits."""
    out = []
    passed = True
    for bench, folder, corners, note in runs:
        for corner in corners:
            try:
                figures = post_figures(os.path.join(folder, "spec", bench, corner), bench in with_post)
            except RecordError as error:
                out.append((bench, corner, note, None, str(error)))
                passed = False
                continue
            if note.startswith("printed"):
                judged = [(name, value, "printed") for name, value in figures.items()]
            else:
                judged = judge(judge_as or bench, figures, table)
            passed &= not any(verdict.startswith("misses") for _, _, verdict in judged)
            out.append((bench, corner, note, judged, ""))
    return out, passed


def render(entries, source, title=TITLE, about=ABOUT):
    intro = ("Generated by benches/modes.py; do not edit. "
             f"{about} Each figure is judged against the limits "
             "of the rows of signoff/cromdac.toml on that figure (printed where the run's conditions "
             "are not a row's). Every figure comes from transistors. Where a deck holds the OTA, the CMFB or "
             "the MDAC, they come from the drawn core's C-only extraction, and the other leaves come from "
             f"their schematics. Runs of {source}.")
    lines = [title, "=" * len(title), ""]
    lines += textwrap.wrap(intro, 96, break_on_hyphens=False) + [""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner",
              "     - Conditions", "     - Figures", "     - Verdict"]
    for bench, corner, note, judged, reason in entries:
        if judged is None:
            figures, verdict = "no value", f"no figure ({reason})"
        else:
            figures = ", ".join(f"{name} {value:.4g}" for name, value, _ in judged)
            verdicts = sorted({verdict for _, _, verdict in judged if verdict != "no row"})
            verdict = "; ".join(verdicts) if verdicts else "no row"
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {note or 'the corner'}",
                  f"     - {figures}", f"     - {verdict}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    options = {"--title": TITLE, "--about": ABOUT, "--judge-as": None}
    while argv and argv[0] in options:
        if len(argv) < 2:
            print(USAGE, file=sys.stderr)
            return 2
        options[argv[0]] = argv[1]
        del argv[:2]
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    output, source = argv[0], argv[1]
    try:
        runs = [parse_run(text) for text in argv[2:]]
        table = limits(os.environ.get("MODES_CONFIG", CONFIG))
        with_post = benches_with_post(os.environ.get("MODES_BENCHES", BENCHES))
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"modes: {error}", file=sys.stderr)
        return 2
    entries, passed = record(runs, table, with_post, options["--judge-as"])
    with open(output, "w") as handle:
        handle.write(render(entries, source, options["--title"], options["--about"]))
    for bench, corner, note, judged, reason in entries:
        print(f"{bench} {corner} {note}: {judged if judged is not None else reason}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
