from pathlib import Path

import numpy as np
import pytest

from benches import sequence
from benches.table import MeasureError
from model import decks, params

CASES = Path(__file__).resolve().parent / "cases"
ARRAY = (CASES / "core_array.spice").read_text()


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_extracted_array():
    found = params.read_capacitors(CASES / "core_array.spice")
    assert found["cell"] == "core"
    assert found["units"] == {"cf_p": 4, "cf_n": 4, "csa_p": 2, "csa_n": 2, "csb_p": 2, "csb_n": 2}
    assert found["unit_area"] == pytest.approx(6.4 * 6.4)

    # wiring: every C line on a summing node, the sump-sumn one on both sides
    assert found["wiring_p"] == pytest.approx(2.845e-17 + 6.3169e-15 + 1.94977e-14, rel=1e-9)
    assert found["wiring_n"] == pytest.approx(2.838e-17 + 6.3169e-15 + 1.45329e-14 + 2.37907e-15, rel=1e-9)


def test_multiplier_counts_units(tmp_path):
    text = ARRAY.replace("X185 sump xmdac_bfp cap_cmim l=6.4u w=6.4u", "X185 sump xmdac_bfp cap_cmim l=6.4u w=6.4u m=2")
    text = text.replace("X257 sump xmdac_bfp cap_cmim l=6.4u w=6.4u\n", "")
    assert params.read_capacitors(netlist(tmp_path, text))["units"]["cf_p"] == 4


def test_continuation_line(tmp_path):
    text = ARRAY.replace("X21 sump xmdac_bap cap_cmim l=6.4u w=6.4u", "X21 sump xmdac_bap cap_cmim\n+ l=6.4u w=6.4u")
    assert params.read_capacitors(netlist(tmp_path, text))["units"]["csa_p"] == 2


def test_one_cf_unit_short(tmp_path):
    text = ARRAY.replace("X376 sump xmdac_bfp", "X376 vss vss")
    assert params.read_capacitors(netlist(tmp_path, text))["units"]["cf_p"] == 3


@pytest.mark.parametrize("changes", [
    [("X160 sumn xmdac_bbn", "X160 vss vss"), ("X403 sumn xmdac_bbn", "X403 vss vss")],
    [("X63 sumn xmdac_bfn cap_cmim l=6.4u w=6.4u", "X63 sumn xmdac_bfn cap_cmim l=6.4u w=6.6u")],
    [("X63 sumn xmdac_bfn cap_cmim l=6.4u w=6.4u", "X63 sumn xmdac_bfn cap_cmim l=6.4u")],
    [(".subckt core ", ".subckt other ")],
], ids=["empty_group", "other_area", "no_width", "no_core"])
def test_bad_array_fails(tmp_path, changes):
    text = ARRAY
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(MeasureError):
        params.read_capacitors(netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        params.read_capacitors(tmp_path / "absent.spice")


def test_parameter_file_round_trip(tmp_path):
    values = params.read_file(CASES / "adc_tt.txt")
    path = tmp_path / "stage.txt"
    params.write_file(path, values, {"a0": "loop deck"}, header="made by a test\n\nsecond line")
    assert params.read_file(path) == pytest.approx(values, rel=1e-9)
    assert path.read_text().splitlines()[:3] == ["# made by a test", "#", "# second line"]
    trace = (tmp_path / "stage.txt.trace").read_text().splitlines()
    assert trace[list(values).index("a0")] == "a0: loop deck"
    assert "unity_hz: default" in trace
    assert len(trace) == len(values)


def test_incomplete_parameter_set_is_not_written(tmp_path):
    values = params.read_file(CASES / "adc_tt.txt")
    del values["static_step"]
    with pytest.raises(MeasureError, match="static_step"):
        params.write_file(tmp_path / "stage.txt", values, {})
    assert not (tmp_path / "stage.txt").exists()


# error = 0.2 % of the ideal residue + 0.6 mV per code step - 0.45 mV, at points like the step deck's
LINE = {"gain": 0.002, "step": 0.0006, "offset": -0.00045}
POINTS = [(0.1, 0), (-0.1, 0), (-0.1, 1), (0.4, 1), (0.1, -1), (-0.4, -1)]


def line_points(line, points=POINTS):
    return [(ideal, code, line["gain"] * ideal + line["step"] * code + line["offset"]) for ideal, code in points]


def test_static_line_known_answer():
    found = params.static_line(line_points(LINE))
    assert found["gain"] == pytest.approx(LINE["gain"], abs=1e-9)
    assert found["step"] == pytest.approx(LINE["step"], abs=1e-9)
    assert found["offset"] == pytest.approx(LINE["offset"], abs=1e-9)
    assert found["rms"] < 1e-9


def test_static_line_sign_of_the_step():
    found = params.static_line(line_points({**LINE, "step": -LINE["step"]}))
    assert found["step"] == pytest.approx(-0.0006, abs=1e-9)
    assert found["gain"] == pytest.approx(0.002, abs=1e-9)


def test_static_line_rms_of_a_bent_point():
    points = line_points(LINE)
    points[3] = (points[3][0], points[3][1], points[3][2] + 0.0006)
    assert params.static_line(points)["rms"] > 1e-4


@pytest.mark.parametrize("points", [
    line_points(LINE)[:3],
    [point for point in line_points(LINE) if point[1] != -1],
    [(0.1, 0, 0.0), (0.12, 1, 0.0), (0.11, -1, 0.0), (0.1, 0, 0.0)],
    [(0.1, 0, float("nan"))] + line_points(LINE)[1:],
], ids=["too_few", "code_missing", "narrow", "not_a_number"])
def test_static_line_bad_points_fail(points):
    with pytest.raises(MeasureError):
        params.static_line(points)


@pytest.mark.parametrize("text", ["a0 2000\nunity_hz\n", "a0 2000 3000\n", "a0 fast\n"],
                         ids=["no_value", "two_values", "text"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "stage.txt"
    path.write_text(text)
    # a value that is not a number raises ValueError from float()
    with pytest.raises((MeasureError, ValueError)):
        params.read_file(path)


def trapezoid(first, second, rates):
    """Differential output that steps by +-0.8 V at the given rates (V/s), in the given order.

    Time steps of 2^-36 s (about 15 ps) are exact in binary, so a flat stretch has zero slope.
    """
    time = np.arange(2750) * 2.0 ** -36
    level = np.zeros_like(time)
    for start, name in ((5e-9, first), (25e-9, second)):
        sign = 1 if name == "slew_rise" else -1
        ramp = np.clip((time - start) * rates[name], 0, 0.8)
        level = level + sign * ramp
    return {"time": time, "v(voutp)": level, "v(voutn)": np.zeros_like(time)}


@pytest.mark.parametrize("order", [("slew_rise", "slew_fall"), ("slew_fall", "slew_rise")])
def test_slew_rates_by_direction(order):
    rates = {"slew_rise": 1.5e9, "slew_fall": 0.9e9}
    table = trapezoid(*order, rates)
    windows = {order[0]: (4e-9, 9e-9), order[1]: (24e-9, 29e-9)}
    found = params.slew_rates(table, windows)
    assert found == pytest.approx(rates, rel=1e-6)


def test_slew_window_without_that_direction_fails():
    table = trapezoid("slew_rise", "slew_fall", {"slew_rise": 1.5e9, "slew_fall": 0.9e9})
    with pytest.raises(MeasureError):
        params.slew_rates(table, {"slew_fall": (4e-9, 9e-9)})
    with pytest.raises(MeasureError):
        params.slew_rates(table, {"slew_rise": (4e-9, 4.05e-9)})


def lag(signal, time, tau):
    """signal through a first-order lag, exact for a signal that is linear between points"""
    out = np.empty_like(signal)
    out[0] = signal[0]
    for k in range(1, len(signal)):
        step = time[k] - time[k - 1]
        slope = (signal[k] - signal[k - 1]) / step
        out[k] = signal[k] - tau * slope + (out[k - 1] - signal[k - 1] + tau * slope) * np.exp(-step / tau)
    return out


def step_table(rates, tail_gain, tail_tau, copy_tau):
    """The step deck's columns for a stage that slews, then settles along a slow tail.

    The copy on the next stage's capacitors is the OTA output through a lag of copy_tau, so its
    tail is tail_tau / (tail_tau - copy_tau) times the output's. The output's tail is scaled to
    leave exactly tail_gain on the copy.
    """
    cycles, instants = decks.STEP, sequence.instants(decks.STEP)
    time = np.arange(0, instants[-1].end, 0.01) * 1e-9
    output = np.full_like(time, -0.5)
    level = -0.5
    for cycle, times in zip(cycles, instants):
        if cycle.role not in ("up", "down"):
            continue
        rise = (times.start + 12.55) * 1e-9
        after = time >= rise
        since = time[after] - rise
        end, sign = cycle.vin, (1 if cycle.role == "up" else -1)
        tail = sign * tail_gain * abs(end - level) * (1 - copy_tau / tail_tau) * np.exp(-since / tail_tau)
        ramp = level + sign * rates[cycle.role] * since
        output[after] = np.minimum(ramp, end - tail) if sign > 0 else np.maximum(ramp, end - tail)
        level = end
    copy = lag(output, time, copy_tau)

    table = {"time": time, "v(voutp)": 0.6 + output / 2, "v(voutn)": 0.6 - output / 2}
    for side, sign in (("p", 1), ("n", -1)):
        table[f"v(xnext.sum{side})"] = np.full_like(time, 0.3)
        for plate in ("bf", "ba", "bb"):
            table[f"v(xnext.xmdac.{plate}{side})"] = 0.3 + sign * copy / 2
    return table


def test_step_figures():
    table = step_table({"up": 1.5e9, "down": 0.9e9}, tail_gain=0.05, tail_tau=1.5e-9, copy_tau=0.25e-9)
    found = params.step_figures(table, decks.STEP, sequence.instants(decks.STEP))
    assert found["slew_rise"] == pytest.approx(1.5e9, rel=1e-6)
    assert found["slew_fall"] == pytest.approx(0.9e9, rel=1e-6)
    assert found["tail_tau"] == pytest.approx(1.5e-9, rel=0.01)
    # the model takes the tail on the OTA output, so the copy's 0.05 comes back without the lag
    assert found["tail_gain"] == pytest.approx(0.05 * (1 - 0.25 / 1.5), rel=0.01)
    assert found["copy_tau"] == pytest.approx(0.25e-9, rel=1e-3)


def test_copy_that_never_approaches_fails():
    table = step_table({"up": 1.5e9, "down": 0.9e9}, tail_gain=0.05, tail_tau=1.5e-9, copy_tau=0.25e-9)
    for side in "pn":
        for plate in ("bf", "ba", "bb"):
            name = f"v(xnext.xmdac.{plate}{side})"
            table[name] = np.full_like(table["time"], table[name][-1])
    with pytest.raises(MeasureError):
        params.step_figures(table, decks.STEP, sequence.instants(decks.STEP))


def test_tail_from_an_overshoot_has_negative_gain():
    table = step_table({"up": 1.5e9, "down": 0.9e9}, tail_gain=-0.02, tail_tau=1.5e-9, copy_tau=0.25e-9)
    found = params.step_figures(table, decks.STEP, sequence.instants(decks.STEP))
    assert found["tail_steps"] == 2
    assert found["tail_tau"] == pytest.approx(1.5e-9, rel=0.01)
    assert found["tail_gain"] == pytest.approx(-0.02 * (1 - 0.25 / 1.5), rel=0.02)


def test_step_without_tail_adds_none():
    table = step_table({"up": 1.5e9, "down": 0.9e9}, tail_gain=0.0, tail_tau=1.5e-9, copy_tau=0.25e-9)
    found = params.step_figures(table, decks.STEP, sequence.instants(decks.STEP))
    assert found["tail_steps"] == 0
    assert found["tail_gain"] == 0.0
    assert found["tail_tau"] == 0.0
    assert "up" in found["tail_skipped"] and "down" in found["tail_skipped"]
    assert found["slew_rise"] == pytest.approx(1.5e9, rel=1e-6)


def test_tail_that_crosses_late_is_fitted_before_the_crossing():
    # 6 ns above the end value, then 2 ns a few microvolts below it: the longer stretch is kept
    time = np.arange(800) * 1e-11
    part = params.tail_part(time, np.r_[np.full(600, 1e-4), np.full(200, -2e-6)], "up")
    assert len(part[0]) == 600
    assert np.all(part[1] > 0)

    # in the other order, the later and longer stretch below is kept
    part = params.tail_part(time, np.r_[np.full(200, 1e-4), np.full(600, -2e-6)], "up")
    assert len(part[0]) == 600
    assert np.all(part[1] < 0)


def test_static_terms_subtract_the_model_line(tmp_path):
    from tests.test_model import IDEAL

    # settled points as the step deck gives them, with a known transistor line; an ideal model
    # has no line of its own, so the terms must come out as that line, sign for sign
    rows = []
    for vin in decks.STATIC_INPUTS:
        code = 1 if vin > 0.125 else (-1 if vin < -0.125 else 0)
        ideal = 2 * vin - code * 0.5
        error = LINE["gain"] * ideal + LINE["step"] * code + LINE["offset"]
        rows.append((ideal, code, error, 0.6 + vin / 2, 0.6 - vin / 2, 0.85, 0.35))
    terms = decks.static_terms(tmp_path / "static_model", IDEAL, rows)
    assert terms["gain"] == pytest.approx(LINE["gain"], abs=2e-6)
    assert terms["step"] == pytest.approx(LINE["step"], abs=2e-6)
    assert terms["offset"] == pytest.approx(LINE["offset"], abs=2e-6)
    assert terms["points"] == len(decks.STATIC_INPUTS)


# loop figures from the loop deck's tables

def loop_tables(tmp_path, loop, beta=0.4):
    frequency = np.logspace(3, 11, 1601)
    s = 2j * np.pi * frequency
    tables = []
    for name, response in (("loop", loop(s)), ("ota", loop(s) / beta)):
        path = tmp_path / f"{name}.dat"
        with open(path, "w") as handle:
            handle.write(" frequency t t\n")
            for f, value in zip(frequency, response):
                handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")
        tables.append(path)
    return tables


def test_loop_figures_two_poles(tmp_path):
    unity, pole2 = 2 * np.pi * 300e6, 2 * np.pi * 900e6
    figures = params.loop_figures(*loop_tables(tmp_path, lambda s: 2000 / (1 + s * 2000 / unity) / (1 + s / pole2)))
    assert figures["margin_deg"] == pytest.approx(90 - np.degrees(np.arctan(figures["crossing_hz"] / 900e6)), abs=0.3)
    assert figures["pole2_hz"] == pytest.approx(900e6, rel=0.03)
    assert figures["unity_hz"] == pytest.approx(300e6, rel=0.03)
    assert figures["beta"] == pytest.approx(0.4, rel=0.01)


def test_loop_figures_margin_above_90_is_one_pole(tmp_path):
    # a zero at a third of the crossing lifts the margin above 90 deg
    unity, pole2, zero = 2 * np.pi * 200e6, 2 * np.pi * 2e9, 2 * np.pi * 600e6
    figures = params.loop_figures(*loop_tables(
        tmp_path, lambda s: 2000 * (1 + s / zero) / (1 + s * 2000 / unity) / (1 + s / pole2)))
    assert 90 < figures["margin_deg"] < 110
    assert figures["pole2_hz"] == pytest.approx(100 * figures["crossing_hz"], rel=1e-6)
    assert figures["unity_hz"] == pytest.approx(figures["crossing_hz"], rel=1e-3)


def test_loop_figures_margin_far_above_90_fails(tmp_path):
    unity, zero = 2 * np.pi * 200e6, 2 * np.pi * 20e6
    with pytest.raises(MeasureError):
        params.loop_figures(*loop_tables(tmp_path, lambda s: 2000 * (1 + s / zero) / (1 + s * 2000 / unity)))
