#!/usr/bin/env python3
"""Datasheet plots and the figures they quote, from the runs that `make figures` leaves in build/figures/."""
import argparse
import csv
import glob
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sequence  # noqa: E402
from benches.loopgain import phase_margin, read_complex, unwrapped_phase_deg  # noqa: E402
from benches.residue import BOTTOM_WEIGHTS  # noqa: E402
from benches.table import MeasureError, column, read_columns  # noqa: E402
from benches.testgain import READ_AHEAD, calibration, conversions, falling_edges, positions  # noqa: E402
from tester.gain import GainError, measure  # noqa: E402
from tester.linearity import LinearityError, from_histogram  # noqa: E402
from tester.readings import ReadingsError, read as read_readings  # noqa: E402
from tester.readings import figures as tester_figures  # noqa: E402
from tester.spectrum import SpectrumError, analyse  # noqa: E402

# 600 px wide at 100 dpi
WIDTH = 6.0
DPI = 100
MAX_BYTES = 80_000

TRIP_WINDOW_MV = (65.0, 185.0)
BITS = 8
RATE = 40e6


class FigureError(Exception):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise FigureError(f"{path} is {size} bytes, over {MAX_BYTES}")


# Runs

def run_folder(runs, name):
    folder = Path(runs) / name
    if not (folder / "spec").is_dir():
        raise FigureError(f"no run in {folder}")
    return folder


def corner_folder(folder, bench):
    corners = sorted((folder / "spec" / bench).glob("*"))
    corners = [path for path in corners if path.is_dir() and "_sample_" not in path.name]
    if len(corners) != 1:
        raise FigureError(f"{folder}: expected one corner of {bench}, found {len(corners)}")
    return corners[0]


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def printed(folder):
    """Figures that a run printed ("name = value"): the deck's measures, then its post script's or its command's."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = Path(folder) / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise FigureError(f"no figures in {folder}")
    return figures


def extracted(folder):
    """Whether a run simulated the drawn core from its extraction."""
    return (folder / "cells" / "core").is_dir()


# Settling

def copy_residue(table):
    """Differential voltage across the next-stage copy's capacitors, against time."""
    sides = []
    for side in "pn":
        bottom = sum(weight * column(table, f"v(xnext.xmdac.{plate}{side})") for plate, weight in BOTTOM_WEIGHTS.items())
        sides.append(bottom - column(table, f"v(xnext.sum{side})"))
    return sides[0] - sides[1]


def settle_traces(folder):
    """{role: (ns since p2 rose, residue in V, ns of the judging edge)} for the four judged steps."""
    table = read_columns(corner_folder(folder, "settle") / "settle.dat", first="time", ordered=True)
    time_ns = 1e9 * column(table, "time")
    residue = copy_residue(table)
    traces = {}
    for cycle, times in zip(sequence.SETTLE, sequence.instants(sequence.SETTLE)):
        if not cycle.role:
            continue
        rise = times.start + sequence.P2_RISE_NS
        mask = (time_ns >= rise - 1.0) & (time_ns <= times.judge)
        traces[cycle.role] = (time_ns[mask] - rise, residue[mask], times.judge - rise)
    if sorted(traces) != ["down", "down_long", "up", "up_long"]:
        raise FigureError(f"{folder}: settle steps {sorted(traces)}")
    return traces


def plot_settle(runs, out, rows):
    plt = pyplot()
    folders = {"extracted core": run_folder(runs, "settle_extracted"), "schematic": run_folder(runs, "settle_schematic")}
    styles = {"extracted core": "-", "schematic": "--"}
    figure, axes = plt.subplots(2, 2, figsize=(WIDTH, 4.2), sharex="col")
    for label, folder in folders.items():
        traces = settle_traces(folder)
        for index, direction in enumerate(("up", "down")):
            normal_t, normal_v, normal_judge = traces[direction]
            long_t, long_v, long_judge = traces[direction + "_long"]
            final = np.interp(long_judge, long_t, long_v)
            for t, v, name, colour, width in ((long_t, long_v, "4 x p2", "C1", 1.0),
                                              (normal_t, normal_v, "p2", "C0", 1.6)):
                axes[0, index].plot(t, v, styles[label], color=colour, linewidth=width, label=f"{name}, {label}")
                axes[1, index].plot(t, 1e3 * (v - final), styles[label], color=colour, linewidth=width)
            axes[1, index].plot([normal_judge], [1e3 * (normal_v[-1] - final)], "o", color="C0", markersize=3)
            axes[1, index].axvline(normal_judge, color="0.5", linewidth=0.8)
    for index, direction in enumerate(("step up", "step down")):
        axes[0, index].set_title(f"Full-scale {direction}, ss_hot")
        axes[1, index].set_ylim(-4, 4)
        axes[1, index].set_xlim(0, 48)
        axes[1, index].set_xlabel("time from p2 rising (ns)")
    axes[0, 0].set_ylabel("residue on next stage (V)")
    axes[1, 0].set_ylabel("against 4 x p2 end (mV)")
    axes[1, 0].legend(*axes[0, 0].get_legend_handles_labels(), loc="lower right", fontsize=6)
    save(figure, out / "settle.png")
    quote(rows, "settle.png", "settle", "ss_hot", folders)


# Loop gain

def plot_loop(runs, out, rows):
    plt = pyplot()
    folders = {"extracted core": run_folder(runs, "loop_extracted"), "schematic": run_folder(runs, "loop_schematic")}
    styles = {"extracted core": "-", "schematic": "--"}
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(WIDTH, 4.0), sharex=True)
    for label, folder in folders.items():
        frequency, loop = read_complex(corner_folder(folder, "loop") / "loop_dm.dat")
        try:
            margin, crossing = phase_margin(frequency, loop)
        except MeasureError as error:
            raise FigureError(f"{folder}: {error}")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), styles[label], color="C0", label=label)
        phase.semilogx(frequency, unwrapped_phase_deg(loop), styles[label], color="C1",
                       label=f"{label}: {margin:.1f} deg at {crossing / 1e6:.0f} MHz")
        phase.plot([crossing], [margin - 180], "o", color="C1", markersize=3)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("Differential loop gain with all output loads, ff_cold")
    magnitude.legend(loc="best", fontsize=7)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(loc="lower left", fontsize=7)
    save(figure, out / "loop.png")
    quote(rows, "loop.png", "loop", "ff_cold", folders)


# Trip points over mismatch

def sample_figures(folder, bench):
    """{sample number: printed figures} of a mismatch run. A sample without figures fails."""
    paths = glob.glob(str(folder / "spec" / bench / "*_sample_*"))
    if not paths:
        raise FigureError(f"{folder}: no mismatch samples of {bench}")
    samples = {}
    for path in paths:
        number = int(re.search(r"_sample_(\d+)$", path).group(1))
        samples[number] = printed(path)
    return dict(sorted(samples.items()))


def plot_trip(runs, out, rows):
    plt = pyplot()
    folder = run_folder(runs, "trip_mismatch")
    samples = sample_figures(folder, "trip")
    lacking = [number for number, figures in samples.items() if not {"hi_mv", "lo_mv"} <= set(figures)]
    if lacking:
        raise FigureError(f"{folder}: samples {lacking} printed no trip points")
    high = np.array([figures["hi_mv"] for figures in samples.values()])
    low = np.array([figures["lo_mv"] for figures in samples.values()])
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH, 2.6))
    for axis, values, window, name in ((axes[0], low, (-TRIP_WINDOW_MV[1], -TRIP_WINDOW_MV[0]), "low (dl)"),
                                       (axes[1], high, TRIP_WINDOW_MV, "high (dh)")):
        mean, sigma = values.mean(), values.std(ddof=1)
        # the ramp reads each trip point on its own grid, so one bar a grid point
        steps = np.diff(np.unique(values))
        grid = steps.min() if len(steps) else 1.0
        edges = np.arange(values.min() - grid / 2, values.max() + grid, grid)
        axis.hist(values, bins=edges, color="C0", edgecolor="white", linewidth=0.5)
        for number, edge in enumerate(window):
            axis.axvline(edge, color="C3", linewidth=1.0, label="specification" if number == 0 else None)
        for number, edge in enumerate((mean - 3 * sigma, mean + 3 * sigma)):
            axis.axvline(edge, color="0.4", linestyle="--", linewidth=0.8,
                         label="mean +/- 3 sigma" if number == 0 else None)
        axis.set_xlim(window[0] - 10, window[1] + 10)
        axis.set_title(f"Trip point {name}: {mean:.1f} +/- 3 x {sigma:.1f} mV", fontsize=8)
        axis.set_xlabel("differential input (mV)")
    axes[0].set_ylabel(f"samples of {len(samples)}")
    axes[1].legend(loc="upper right", fontsize=6)
    save(figure, out / "trip.png")

    reported = signoff_statistics(folder)
    for name, spec, values in (("trip.hi_mv", "trip_high", high), ("trip.lo_mv", "trip_low", low)):
        mean, sigma = values.mean(), values.std(ddof=1)
        bounds = sorted(reported.get(spec, []))
        if len(bounds) != 2 or not np.allclose(bounds, [mean - 3 * sigma, mean + 3 * sigma], atol=1e-3):
            raise FigureError(f"{folder}: samples give {spec} {mean - 3 * sigma:.3f} to {mean + 3 * sigma:.3f} mV, "
                              f"signoff {bounds}")
        for statistic, value in (("mean", mean), ("sigma", sigma), ("mean - 3 sigma", mean - 3 * sigma),
                                 ("mean + 3 sigma", mean + 3 * sigma), ("least", values.min()),
                                 ("greatest", values.max())):
            rows.append(row("trip.png", f"{name}, {statistic} over {len(values)} samples", "tt",
                            {"schematic": folder}, {"schematic": value}))


def signoff_statistics(folder):
    """{row: [values]} from the spec/values.csv that signoff leaves in a run folder."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError:
        raise FigureError(f"no {path}")
    out = {}
    for line in table:
        out.setdefault(line["row"], []).append(float(line["value"]))
    return out


# Test-mode readings

def read_instants(table, level, readings):
    """Times at which the calibration positions and the forced conversions were read."""
    time = column(table, "time")
    where = positions(table, level)
    changes = list(np.nonzero(where[1:] != where[:-1])[0] + 1) + [len(time)]
    calibrated = {}
    start = 0
    for end in changes:
        if where[start] != "00":
            calibrated[where[start]] = time[end - 1] - READ_AHEAD
        start = end
    converted = []
    for edge in falling_edges(time, column(table, "v(p2e)"), level) - READ_AHEAD:
        tp = np.interp(edge, time, column(table, "v(tp)"))
        match = [reading for reading, _ in readings if abs(reading.tp - tp) < 1e-12]
        if match:
            converted.append((edge, match[0]))
    if len(converted) != len(readings):
        raise FigureError(f"placed {len(converted)} of {len(readings)} forced readings in time")
    return calibrated, converted


def write_readings(path, positions_read, readings):
    """The run's pin readings as a tester's readings file, for python3 -m tester."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "position", "code", "vin", "tp", "tn", "dh", "dl"])
        for position, (tp, tn) in sorted(positions_read.items()):
            writer.writerow(["calibration", position, "", "", f"{tp:.6f}", f"{tn:.6f}", "", ""])
        for reading, _ in readings:
            writer.writerow(["conversion", "", reading.code, f"{reading.vin:.6f}", f"{reading.tp:.6f}",
                             f"{reading.tn:.6f}", "", ""])


def plot_testgain(runs, out, rows):
    plt = pyplot()
    folder = run_folder(runs, "testgain")
    table = read_columns(corner_folder(folder, "testgain") / "testgain.dat", first="time", increasing=True)
    level = np.max(column(table, "v(p1e)")) / 2
    try:
        positions_read = calibration(table, level)
        readings = conversions(table)
        measure(positions_read, [reading for reading, _ in readings])
    except (MeasureError, GainError) as error:
        raise FigureError(f"{folder}: {error}")
    calibrated, converted = read_instants(table, level, readings)
    write_readings(folder / "readings.csv", positions_read, readings)
    time_us = 1e6 * column(table, "time")

    figure, (pins, residue) = plt.subplots(2, 1, figsize=(WIDTH, 4.0), sharex=True)
    pins.plot(time_us, column(table, "v(tp)"), color="C0", label="tp")
    pins.plot(time_us, column(table, "v(tn)"), color="C1", label="tn")
    for position, read in calibrated.items():
        tp, tn = positions_read[position]
        pins.plot([1e6 * read] * 2, [tp, tn], "o", color="k", markersize=3)
        pins.annotate(position, (1e6 * read, max(tp, tn)), xytext=(-4, 4), textcoords="offset points",
                      ha="right", fontsize=7)
    pins.set_ylabel("test pins (V)")
    pins.set_title("Test mode at 1 MHz, tt: calibration positions, then forced codes", fontsize=8)
    pins.set_ylim(0.3, 1.0)
    pins.legend(loc="upper right", fontsize=7, ncol=2)

    residue.plot(time_us, column(table, "v(tp)") - column(table, "v(tn)"), color="C2", label="tp - tn")
    residue.plot(time_us, column(table, "v(voutp)") - column(table, "v(voutn)"), "--", color="0.4",
                 label="voutp - voutn")
    for read, reading in converted:
        residue.plot([1e6 * read], [reading.tp - reading.tn], "o", color="k", markersize=3)
        residue.annotate(f"{reading.code:+d}", (1e6 * read, reading.tp - reading.tn), xytext=(-4, 4),
                         textcoords="offset points", ha="right", fontsize=7)
    residue.set_ylabel("differential (V)")
    residue.set_xlabel("time (us)")
    residue.legend(loc="lower left", fontsize=7)
    save(figure, out / "testgain.png")
    quote(rows, "testgain.png", "testgain", "tt", {"extracted core": folder})

    # the same readings through the tester's command-line procedure
    try:
        results = tester_figures(read_readings(folder / "readings.csv"))
    except (ReadingsError, GainError) as error:
        raise FigureError(f"{folder / 'readings.csv'}: {error}")
    for name, value, _ in results:
        rows.append(row("testgain.png", f"python3 -m tester {shown(folder / 'readings.csv')}: {name}", "tt",
                        {"extracted core": folder}, {"extracted core": value}))


# Model

def read_adc_output(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"sample", "vin_v", "code"} <= set(reader.fieldnames):
                raise FigureError(f"{path}: expected columns sample, vin_v, code")
            rows = [(float(line["sample"]), float(line["vin_v"]), float(line["code"])) for line in reader]
    except OSError:
        raise FigureError(f"cannot read {path}")
    except ValueError:
        raise FigureError(f"{path}: a value is not a number")
    data = np.array(rows)
    if len(data) == 0 or np.any(np.diff(data[:, 0]) != 1):
        raise FigureError(f"{path}: samples are not numbered one by one")
    return data[:, 1], data[:, 2]


def model_spectrum(vin, codes):
    """Spectrum of the output codes, with the number of cycles read from the input record."""
    stimulus = np.abs(np.fft.rfft(vin - np.mean(vin)))
    cycles = int(np.argmax(stimulus[1:]) + 1)
    try:
        return analyse(codes, cycles)
    except SpectrumError as error:
        raise FigureError(f"model output: {error}")


def plot_spectrum(path, out, rows, source):
    plt = pyplot()
    vin, codes = read_adc_output(path)
    result = model_spectrum(vin, codes)
    full_scale = 2 ** BITS / 2
    frequency = np.arange(len(result.power)) / result.length * RATE / 1e6
    level = 10 * np.log10(np.maximum(result.power, 1e-30) / (full_scale ** 2 / 2))
    figure, axis = plt.subplots(figsize=(WIDTH, 2.8))
    axis.plot(frequency[1:], level[1:], color="C0", linewidth=0.6)
    axis.plot(frequency[list(result.harmonic_bins)], level[list(result.harmonic_bins)], "o", color="C3",
              markersize=2.5, label="harmonics 2 to 9, folded")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, RATE / 2e6)
    axis.set_xlabel("frequency at 40 MS/s (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Modelled converter, {result.length} samples, {result.cycles} cycles, "
                   f"{result.dbfs(full_scale):.1f} dBFS\nSNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB, "
                   f"ENOB {result.enob:.2f}", fontsize=8)
    axis.legend(loc="upper right", fontsize=7)
    save(figure, out / "spectrum.png")
    for name, value in (("sndr_db", result.sndr_db), ("sfdr_db", result.sfdr_db), ("snr_db", result.snr_db),
                        ("thd_db", result.thd_db), ("enob", result.enob), ("signal_dbfs", result.dbfs(full_scale))):
        rows.append(row("spectrum.png", f"adc.{name} (this script)", source["corner"], {"model": source["run"]},
                        {"model": value}))
    return result


def read_histogram(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"code", "count"} <= set(reader.fieldnames):
                raise FigureError(f"{path}: expected columns code, count")
            rows = [(float(line["code"]), float(line["count"])) for line in reader]
    except OSError:
        raise FigureError(f"cannot read {path}")
    except (TypeError, ValueError):
        raise FigureError(f"{path}: a value is not a number")
    if not rows:
        raise FigureError(f"{path}: no codes")
    codes, counts = zip(*rows)
    return codes, counts


def plot_linearity(path, out, rows, source, stimulus="sine"):
    plt = pyplot()
    try:
        result = from_histogram(*read_histogram(path), stimulus)
    except LinearityError as error:
        raise FigureError(f"{path}: {error}")
    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(WIDTH, 3.6), sharex=True)
    dnl.step(result.codes, result.dnl, where="mid", color="C0", linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title(f"Modelled converter, {stimulus} histogram of {int(sum(read_histogram(path)[1]))} samples\n"
                  f"DNL {result.dnl_range[0]:+.2f} to {result.dnl_range[1]:+.2f} LSB, "
                  f"INL {result.inl_range[0]:+.2f} to {result.inl_range[1]:+.2f} LSB", fontsize=8)
    inl.plot(result.codes, result.inl, color="C1", linewidth=0.8)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    for axis, values in ((dnl, result.dnl), (inl, result.inl)):
        largest = max(0.5, 1.2 * float(np.max(np.abs(values))))
        axis.set_ylim(-largest, largest)
    save(figure, out / "linearity.png")
    for name, value in (("dnl_min_lsb", result.dnl_range[0]), ("dnl_max_lsb", result.dnl_range[1]),
                        ("inl_min_lsb", result.inl_range[0]), ("inl_max_lsb", result.inl_range[1]),
                        ("missing_codes", result.missing)):
        rows.append(row("linearity.png", f"linearity.{name} (this script)", source["corner"],
                        {"model": source["run"]}, {"model": value}))
    return result


# runs.csv

def shown(folder):
    path = Path(folder).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def row(png, figure, corner, folders, values):
    names = {"extracted core": "extracted_core", "schematic": "schematic", "model": "model"}
    out = {"png": png, "figure": figure, "corner": corner, "extracted_core": "", "schematic": "", "model": "",
           "runs": "; ".join(f"{shown(folder)} ({label})" for label, folder in sorted(folders.items(), reverse=True))}
    for label, value in values.items():
        out[names[label]] = f"{value:.6g}"
    return out


def quote(rows, png, bench, corner, folders):
    """One row a printed figure, the schematic's and the extraction's side by side."""
    figures = {label: printed(corner_folder(Path(folder), bench)) for label, folder in folders.items()}
    for label, folder in folders.items():
        if label != "model" and (label == "extracted core") != extracted(Path(folder)):
            raise FigureError(f"{folder} is not a run on the {label}")
    names = list(dict.fromkeys(name for values in figures.values() for name in values))
    for name in names:
        rows.append(row(png, f"{bench}.{name}", corner, folders,
                        {label: values[name] for label, values in figures.items() if name in values}))


PLOTS = ("settle", "loop", "trip", "testgain", "spectrum", "linearity")
ORDER = [f"{name}.png" for name in PLOTS]
COLUMNS = ["png", "figure", "corner", "schematic", "extracted_core", "model", "runs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"any of {', '.join(PLOTS)}")
    parser.add_argument("--runs", default=str(ROOT / "build" / "figures"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    parser.add_argument("--adc", default=None, help="adc_output.csv (default: the adc run under --runs)")
    parser.add_argument("--histogram", default=str(ROOT / "build" / "linearity" / "histogram.csv"))
    parser.add_argument("--stimulus", default="sine", choices=("sine", "ramp"), help="what made the histogram")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.plots) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(args.runs)

    rows = []
    try:
        for name in args.plots:
            if name == "spectrum" and args.adc:
                plot_spectrum(Path(args.adc), out, rows, {"corner": "tt", "run": Path(args.adc).parent})
            elif name == "spectrum":
                folder = run_folder(runs, "adc")
                plot_spectrum(corner_folder(folder, "adc") / "adc_output.csv", out, rows, {"corner": "tt", "run": folder})
                quote(rows, "spectrum.png", "adc", "tt", {"model": folder})
            elif name == "linearity":
                plot_linearity(Path(args.histogram), out, rows, {"corner": "tt", "run": Path(args.histogram).parent},
                               args.stimulus)
            else:
                globals()[f"plot_{name}"](runs, out, rows)
    except (FigureError, MeasureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    # rows of plots not made this time are kept
    made = {line["png"] for line in rows}
    kept = []
    if (out / "runs.csv").exists():
        with open(out / "runs.csv", newline="") as handle:
            kept = [line for line in csv.DictReader(handle) if line["png"] not in made]
    with open(out / "runs.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(sorted(kept + rows, key=lambda line: ORDER.index(line["png"]) if line["png"] in ORDER else 99))
    return 0


if __name__ == "__main__":
    sys.exit(main())
