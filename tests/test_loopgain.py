import math

import numpy as np
import pytest

from benches import loopgain


def two_pole(a0, p1, p2, sign=1.0):
    frequency = np.logspace(0, 11, 2201)
    s = 1j * frequency
    return frequency, sign * a0 / ((1 + s / p1) * (1 + s / p2))


def analytic_margin(a0, p1, p2):
    # unity crossing of the two-pole magnitude, found by bisection
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = a0 / math.sqrt((1 + (middle / p1) ** 2) * (1 + (middle / p2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2)), low


def write(path, frequency, response):
    with open(path, "w") as handle:
        handle.write(" frequency t t\n")
        for f, value in zip(frequency, response):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


@pytest.mark.parametrize("p2", [3e8, 1e9, 3e9])
def test_two_pole_margin(p2):
    frequency, loop = two_pole(3000, 1e5, p2)
    margin, crossing = loopgain.phase_margin(frequency, loop)
    expected, expected_crossing = analytic_margin(3000, 1e5, p2)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_margin_orders_are_not_confused():
    low = loopgain.phase_margin(*two_pole(3000, 1e5, 2e8))[0]
    high = loopgain.phase_margin(*two_pole(3000, 1e5, 2e9))[0]
    assert low < 60 < high


def test_positive_feedback_fails():
    with pytest.raises(loopgain.MeasureError):
        loopgain.phase_margin(*two_pole(3000, 1e5, 1e9, sign=-1.0))


def test_gain_below_one_fails():
    with pytest.raises(loopgain.MeasureError):
        loopgain.phase_margin(*two_pole(0.5, 1e5, 1e9))


def test_dc_gain():
    frequency, loop = two_pole(4000, 1e5, 1e9)
    assert loopgain.dc_gain_db(frequency, loop) == pytest.approx(72.04, abs=0.01)


def test_cli_prints_named_figures(tmp_path, capsys, monkeypatch):
    frequency, loop = two_pole(3000, 1e5, 1e9)
    write(tmp_path / "t.dat", frequency, loop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["--pm", "pm_deg=t.dat", "--gain", "dc_gain_db=t.dat"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("pm_deg = ")
    assert float(out[1].split("=")[1]) == pytest.approx(69.54, abs=0.01)


def test_cli_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["--pm", "pm_deg=absent.dat"]) == 1


def test_cli_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "t.dat").write_text(" frequency t t\n 1e3 1.0 x\n 1e4 0.5 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["--pm", "pm_deg=t.dat"]) == 1


@pytest.mark.parametrize("order", [("low.dat", "high.dat"), ("high.dat", "low.dat")])
def test_cli_worst_of_several_tables(tmp_path, capsys, monkeypatch, order):
    write(tmp_path / "low.dat", *two_pole(3000, 1e5, 3e8))
    write(tmp_path / "high.dat", *two_pole(3000, 1e5, 3e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["--pm", "pm_deg=" + ",".join(order)]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(analytic_margin(3000, 1e5, 3e8)[0], abs=0.3)


def test_cli_one_missing_table_of_several_fails(tmp_path, monkeypatch):
    write(tmp_path / "low.dat", *two_pole(3000, 1e5, 3e8))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["--pm", "pm_deg=low.dat,absent.dat"]) == 1
