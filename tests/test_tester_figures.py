import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

LENGTH = 4096
CYCLES = 101


def converter_record(bits=8, amplitude_dbfs=-1.0, third=0.0):
    """An ideal converter's codes for a coherent sine, with an optional third harmonic at its input."""
    n = np.arange(LENGTH)
    vin = 10 ** (amplitude_dbfs / 20) * 0.5 * np.sin(2 * np.pi * CYCLES * n / LENGTH + 0.2)
    driven = vin + third * 0.5 * np.sin(3 * (2 * np.pi * CYCLES * n / LENGTH + 0.2))
    codes = np.clip(np.floor((driven + 0.5) * 2 ** bits), 0, 2 ** bits - 1)
    return n, vin, codes


def write_record(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for values in rows:
            handle.write(",".join(str(value) for value in values) + "\n")
    return path


def test_model_spectrum_of_an_ideal_converter(tmp_path):
    path = write_record(tmp_path / "adc_output.csv", ["sample", "vin_v", "code"], zip(*converter_record()))
    vin, codes = figures.read_adc_output(path)
    result = figures.model_spectrum(vin, codes)
    assert result.cycles == CYCLES
    assert result.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.25)
    assert result.dbfs(2 ** 8 / 2) == pytest.approx(-1.0, abs=0.02)


def test_model_spectrum_sees_a_harmonic(tmp_path):
    path = write_record(tmp_path / "adc_output.csv", ["sample", "vin_v", "code"],
                        zip(*converter_record(bits=12, third=10 ** (-55 / 20))))
    result = figures.model_spectrum(*figures.read_adc_output(path))
    assert result.spur_bin == 3 * CYCLES
    assert result.sfdr_db == pytest.approx(55 - 1, abs=0.3)


@pytest.mark.parametrize("garble", ["missing", "header", "text", "gap", "empty"])
def test_bad_adc_output_fails(tmp_path, garble):
    n, vin, codes = converter_record()
    rows = [list(row) for row in zip(n, vin, codes)]
    columns = ["sample", "vin_v", "code"]
    if garble == "header":
        columns = ["sample", "vin", "code"]
    elif garble == "text":
        rows[7][2] = "x"
    elif garble == "gap":
        del rows[100]
    elif garble == "empty":
        rows = []
    path = tmp_path / "adc_output.csv"
    if garble != "missing":
        write_record(path, columns, rows)
    with pytest.raises(figures.FigureError):
        figures.read_adc_output(path)


def test_spectrum_plot_from_a_test_record(tmp_path):
    path = write_record(tmp_path / "adc_output.csv", ["sample", "vin_v", "code"], zip(*converter_record()))
    rows = []
    result = figures.plot_spectrum(path, tmp_path, rows, {"corner": "tt", "run": tmp_path})
    png = tmp_path / "spectrum.png"
    assert 0 < os.path.getsize(png) <= figures.MAX_BYTES
    sndr = [row for row in rows if row["figure"].startswith("adc.sndr_db")]
    assert float(sndr[0]["model"]) == pytest.approx(result.sndr_db, abs=1e-4)


def test_printed_figures(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\nlevel_sump          =  3.797002e-01\ntnom = 27 C\n"
                                      "ocm_mv = -5.40552\n")
    (tmp_path / "post.log").write_text("pm_deg = 73.5138\ndropped = 0\n")
    assert figures.printed(tmp_path) == {"level_sump": 0.3797002, "ocm_mv": -5.40552, "pm_deg": 73.5138,
                                         "dropped": 0.0}


def test_run_without_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(figures.FigureError):
        figures.printed(tmp_path)


def test_linearity_plot_from_a_test_histogram(tmp_path):
    levels = np.linspace(-1, 1, 257)[1:-1].copy()
    levels[100] += 0.4 * 2 / 256
    x = 1.02 * np.sin(2 * np.pi * 1021 * np.arange(2 ** 18) / 2 ** 18 + 0.1)
    counts = np.bincount(np.searchsorted(levels, x), minlength=256)
    path = write_record(tmp_path / "histogram.csv", ["code", "count"], zip(range(256), counts))
    rows = []
    result = figures.plot_linearity(path, tmp_path, rows, {"corner": "tt", "run": tmp_path})
    assert 0 < os.path.getsize(tmp_path / "linearity.png") <= figures.MAX_BYTES
    assert result.dnl_range[1] == pytest.approx(0.4, abs=0.03)
    dnl_max = [row for row in rows if row["figure"].startswith("linearity.dnl_max_lsb")]
    assert float(dnl_max[0]["model"]) == pytest.approx(0.4, abs=0.03)


@pytest.mark.parametrize("garble", ["missing", "header", "text", "empty"])
def test_bad_histogram_fails(tmp_path, garble):
    path = tmp_path / "histogram.csv"
    if garble == "header":
        write_record(path, ["code", "hits"], [(0, 5), (1, 6)])
    elif garble == "text":
        write_record(path, ["code", "count"], [(0, 5), (1, "many")])
    elif garble == "empty":
        write_record(path, ["code", "count"], [])
    with pytest.raises(figures.FigureError):
        figures.read_histogram(path)


def trip_run(folder, samples, bounds):
    for number, (high, low) in enumerate(samples, start=1):
        sample = folder / "spec" / "trip" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"hi_mv = {high}\nlo_mv = {low}\n" if high is not None else "")
        (sample / "run.log").write_text("")
    lines = ["row,where,value,unit,netlist"] + [f'{row},"tt, 3sigma",{value},mV,schematic'
                                                for row, values in bounds.items() for value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def three_sigma(values):
    values = np.array(values, dtype=float)
    return [values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1)]


def test_trip_statistics_match_signoff(tmp_path):
    high, low = [120, 126, 114, 123], [-119, -125, -113, -122]
    trip_run(tmp_path / "trip_mismatch", list(zip(high, low)),
             {"trip_high": three_sigma(high), "trip_low": three_sigma(low)})
    rows = []
    figures.plot_trip(tmp_path, tmp_path, rows)
    values = {line["figure"]: float(line["schematic"]) for line in rows}
    assert values["trip.hi_mv, mean over 4 samples"] == pytest.approx(120.75)
    assert values["trip.lo_mv, greatest over 4 samples"] == pytest.approx(-113)


@pytest.mark.parametrize("fault", ["sample_without_figures", "signoff_disagrees", "swapped_rows"])
def test_trip_run_faults_fail(tmp_path, fault):
    high, low = [120, 126, 114, 123], [-119, -125, -113, -122]
    samples = list(zip(high, low))
    bounds = {"trip_high": three_sigma(high), "trip_low": three_sigma(low)}
    if fault == "sample_without_figures":
        samples[2] = (None, None)
    elif fault == "signoff_disagrees":
        bounds["trip_high"] = three_sigma(high + [130])
    elif fault == "swapped_rows":
        bounds = {"trip_high": bounds["trip_low"], "trip_low": bounds["trip_high"]}
    trip_run(tmp_path / "trip_mismatch", samples, bounds)
    with pytest.raises(figures.FigureError):
        figures.plot_trip(tmp_path, tmp_path, [])


def test_run_on_the_wrong_netlist_fails(tmp_path):
    corner = tmp_path / "run" / "spec" / "settle" / "ss_hot"
    corner.mkdir(parents=True)
    (corner / "post.log").write_text("err_mv = 0.7\n")
    with pytest.raises(figures.FigureError, match="not a run on the extracted core"):
        figures.quote([], "settle.png", "settle", "ss_hot", {"extracted core": tmp_path / "run"})
    (tmp_path / "run" / "cells" / "core").mkdir(parents=True)
    rows = []
    figures.quote(rows, "settle.png", "settle", "ss_hot", {"extracted core": tmp_path / "run"})
    assert rows[0]["extracted_core"] == "0.7"
