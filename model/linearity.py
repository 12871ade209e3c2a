#!/usr/bin/env python3
"""DNL and INL of the modelled converter from the code histogram of a long sine."""
import argparse
import math
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from benches import adc
from benches.table import MeasureError
from model import params
from tester.linearity import LinearityError, from_histogram

LENGTH = 2 ** 17
# 2 % over full scale, so both end codes collect more samples than any inner code
OVERDRIVE = 1.02
COMMAND = "signoff sim signoff/cromdac.toml adc --corner tt --out build/linearity/adc"
CORNER = "tt"

# stage 1 values quoted in the record
QUOTED = [("a0", "DC gain", 1, ""), ("unity_hz", "Loop unity gain", 1e-6, "MHz"),
          ("pole2_hz", "Second pole", 1e-6, "MHz"), ("slew_rise", "Rising slew rate", 1e-6, "V/us"),
          ("slew_fall", "Falling slew rate", 1e-6, "V/us"), ("cp_p", "Summing node, p side", 1e15, "fF"),
          ("cp_n", "Summing node, n side", 1e15, "fF"), ("trip_hi", "Upper trip point", 1e3, "mV"),
          ("trip_lo", "Lower trip point", 1e3, "mV")]


def run_folder(command):
    """The folder that a signoff sim command writes to (its --out)."""
    words = shlex.split(command)
    if "--out" not in words or words.index("--out") + 1 >= len(words):
        raise MeasureError(f"no --out in {command!r}")
    return Path(words[words.index("--out") + 1])


def run_signoff(command, log):
    """Run the adc bench; its output goes to log, and a non-zero exit is a failure."""
    with open(log, "w") as handle:
        done = subprocess.run(shlex.split(command), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        last = [line for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
        raise MeasureError(f"{Path(shlex.split(command)[0]).name} exited with {done.returncode}"
                           + (f", ending with: {last[-1].strip()}" if last else "") + f" (log in {shown(log)})")


def stage_files(run):
    """stage1.txt and later.txt of the run's one corner, checked for readable values."""
    folder = run / "spec" / "adc" / CORNER
    files = [folder / "stage1.txt", folder / "later.txt"]
    values = None
    for path in files:
        if not path.is_file():
            raise MeasureError(f"the adc run left no {shown(path)}")
        try:
            read = params.read_file(path)
        except ValueError as error:
            raise MeasureError(f"{shown(path)}: {error}")
        if not read or not all(math.isfinite(value) for value in read.values()):
            raise MeasureError(f"{shown(path)}: empty, or a value that is not finite")
        values = values or read
    return files, values


def histogram(codes):
    return np.bincount(codes, minlength=adc.CODES)


def write_histogram(path, counts):
    with open(path, "w") as handle:
        handle.write("code,count\n")
        for code, count in enumerate(counts):
            handle.write(f"{code},{count}\n")


def shown(path):
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    return str(path)


def paragraph(text):
    return textwrap.fill(text, width=100).splitlines() + [""]


def record_text(commands, run, out, values, result, counts, cycles, failure=None, by_make=True):
    """The linearity record in reStructuredText."""
    title = "Linearity of the modelled converter"
    lines = [title, "=" * len(title), ""]
    lines += paragraph("DNL and INL come from a code histogram of the modelled converter: six model stages, "
                       "the 2-bit flash and the correction adder, as in the adc bench. They are figures of "
                       f"the model, with stage 1 at the {CORNER} parameters of an adc bench run.")
    if values:
        extracted = (Path(run) / "cells" / "core").is_dir()
        drawn = "the drawn core's C-only extraction" if extracted else "the core's schematic"
        draws = values.get("mismatch", 1) != 0 and values.get("noise", 1) != 0
        lines += paragraph(
            f"Stage 1 takes the values that the run derived from its block decks on {drawn} and the "
            "other leaves' schematics, and stages 2 to 6 take the same values. "
            + ("Capacitor mismatch and kT/C noise are drawn with seed 1 in stage 1 and seeds 2 to 6 in "
               "the others." if draws else "Capacitor mismatch and kT/C noise are off."))
    if failure:
        lines += paragraph(f"The last run failed, so no DNL or INL is recorded. {failure}")
    if result is not None:
        total = int(counts.sum())
        lines += paragraph(
            f"The sine has {total} samples at {adc.RATE / 1e6:g} MS/s and {cycles} cycles in the record "
            f"({cycles / total * adc.RATE / 1e6:.3f} MHz). Its peak is {OVERDRIVE * adc.FULL_SCALE:g} V "
            f"differential, {100 * (OVERDRIVE - 1):.0f} % over full scale, so codes 0 and {adc.CODES - 1} "
            f"hold {counts[0]} and {counts[-1]} samples. DNL and INL are given for codes 1 to "
            f"{adc.CODES - 2}, with INL against the line through the end transitions.")
        lines += [
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Figure",
            "     - Lowest",
            "     - Highest",
            "   * - DNL (LSB)",
            f"     - {result.dnl_range[0]:+.3f}",
            f"     - {result.dnl_range[1]:+.3f}",
            "   * - INL (LSB)",
            f"     - {result.inl_range[0]:+.3f}",
            f"     - {result.inl_range[1]:+.3f}",
            "",
            f"Missing codes: {result.missing}.",
            "",
        ]
    if values:
        lines += [".. list-table:: Stage 1 parameters, from the run's block decks", "   :header-rows: 1", "",
                  "   * - Parameter", "     - Value"]
        for name, label, scale, unit in QUOTED:
            if name in values:
                lines += [f"   * - {label} ({name})", f"     - {values[name] * scale:.4g} {unit}".rstrip()]
        lines.append("")
    lines += [("The record was made by ``make linearity``, which runs::" if by_make
               else "The record was made by::"), ""]
    lines += [f"   {command}" for command in commands]
    lines += [""]
    lines += paragraph(f"The adc run is in ``{shown(run)}``, and the histogram (columns code and count) is in "
                       f"``{shown(Path(out) / 'histogram.csv')}``.")
    return "\n".join(lines[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--command", default=COMMAND, help="the signoff sim run of the adc bench")
    parser.add_argument("--out", default=str(ROOT / "build" / "linearity"), help="folder of the model run")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "linearity.rst"))
    parser.add_argument("--length", type=int, default=LENGTH)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    options = list(argv if argv is not None else sys.argv[1:])
    own = shlex.join(["python3", "model/linearity.py", *options])

    run, values, result, counts, cycles, failure = Path("."), None, None, None, None, None
    try:
        run = run_folder(args.command)
        for stale in ("stage1.txt", "later.txt"):
            (ROOT / run / "spec" / "adc" / CORNER / stale).unlink(missing_ok=True)
        run_signoff(args.command, out / "adc.log")
        files, values = stage_files(ROOT / run)

        level_dbfs = 20 * math.log10(OVERDRIVE)
        record, cycles = adc.sine(args.length, adc.FREQUENCY, adc.RATE, level_dbfs)
        (out / "model").mkdir(exist_ok=True)
        codes = adc.convert(out / "model", record, *files)
        counts = histogram(codes)
        write_histogram(out / "histogram.csv", counts)
        result = from_histogram(np.arange(adc.CODES), counts, "sine")
    except (MeasureError, LinearityError, OSError, ValueError) as error:
        failure = str(error)

    text = record_text([args.command, own], ROOT / run, out, values, result, counts, cycles, failure,
                       by_make=not options)
    Path(args.doc).write_text(text)
    if failure:
        print(f"linearity: {failure}", file=sys.stderr)
        return 1
    print(f"dnl_min_lsb = {result.dnl_range[0]:.6g}")
    print(f"dnl_max_lsb = {result.dnl_range[1]:.6g}")
    print(f"inl_min_lsb = {result.inl_range[0]:.6g}")
    print(f"inl_max_lsb = {result.inl_range[1]:.6g}")
    print(f"missing_codes = {result.missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
