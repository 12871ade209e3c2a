import os
import subprocess
import sys
from pathlib import Path

import pytest

from tester import checks
from tester.readings import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXAMPLE = CASES / "readings.csv"
HEADER = "kind,position,code,vin,tp,tn,dh,dl"


def lines(kinds):
    rows = EXAMPLE.read_text().splitlines()
    return [rows[0]] + [row for row in rows[1:] if row.split(",")[0] in kinds]


def write(tmp_path, rows):
    path = tmp_path / "readings.csv"
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def run(capsys, path):
    code = main([path])
    out, err = capsys.readouterr()
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line), err


def test_example_file(capsys):
    # written from a stage of gain 1.997 and DAC step 497.6 mV with trip points at
    # +130 and -118 mV, read with 4 mV steps
    code, figures, err = run(capsys, str(EXAMPLE))
    assert code == 0 and err == ""
    assert float(figures["gain"]) == pytest.approx(1.997, abs=2e-5)
    assert float(figures["dac_step_mv"]) == pytest.approx(497.6, abs=0.01)
    assert float(figures["trip_high_mv"]) == pytest.approx(130.0, abs=1e-6)
    assert float(figures["trip_low_mv"]) == pytest.approx(-118.0, abs=1e-6)
    assert figures["dropped"] == "0"


def test_command_line_entry():
    result = subprocess.run([sys.executable, "-m", "tester", str(EXAMPLE)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "gain = 1.99700" in result.stdout.splitlines()
    assert result.stdout.splitlines()[-1] == "PASS"


def test_runs_from_another_folder(tmp_path):
    (tmp_path / "readings.csv").write_text(EXAMPLE.read_text())
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([sys.executable, str(ROOT / "tester"), "readings.csv"], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert "trip_high_mv = 130.0" in result.stdout.splitlines()


@pytest.mark.parametrize("option", ["--help", "-h"])
def test_help(capsys, option):
    assert main([option]) == 0
    out = capsys.readouterr().out
    assert out.startswith("usage: python3 -m tester")
    assert "65 to 185 mV" in out


def test_unknown_option_is_a_usage_error(capsys):
    assert main(["--verbose", str(EXAMPLE)]) == 2
    assert capsys.readouterr().err.startswith("usage: ")


def test_byte_order_mark(capsys):
    code, figures, err = run(capsys, str(CASES / "tester_bom.csv"))
    assert code == 0 and err == ""
    assert float(figures["gain"]) == pytest.approx(1.997, abs=2e-5)
    assert float(figures["trip_high_mv"]) == pytest.approx(130.0, abs=1e-6)


def test_utf16_file_fails(tmp_path, capsys):
    path = tmp_path / "readings.csv"
    path.write_bytes(EXAMPLE.read_text().encode("utf-16"))
    assert main([str(path)]) == 1
    assert "UTF-16" in capsys.readouterr().err


@pytest.mark.parametrize("case, figure, low, high", [
    ("tester_trip_outside_window.csv", "trip_high_mv", 65, 185),
])
def test_trip_outside_the_window_fails_the_part(capsys, case, figure, low, high):
    code = main([str(CASES / case)])
    out, err = capsys.readouterr()
    assert code == 1 and err == ""
    lines = out.splitlines()
    assert lines[-1] == "FAIL"
    assert f"{figure}: FAIL (190.0 against {low} to {high})" in lines
    assert "trip_low_mv: pass (-118.0 against -185 to -65)" in lines


# each file holds one setup mistake, and the message must name it
@pytest.mark.parametrize("case, words", [
    ("tester_vin_millivolts.csv", ["line 5", "vin 400", "millivolts"]),
    ("tester_decision_millivolts.csv", ["line 13", "vin -200", "millivolts"]),
    ("tester_pins_millivolts.csv", ["line 2", "tp 849.75", "millivolts"]),
    ("tester_pins_swapped.csv", ["position 01", "tp and tn swapped"]),
    ("tester_conversion_pins_swapped.csv", ["gain -1.99700", "tp and tn swapped"]),
    ("tester_vin_flipped.csv", ["gain -1.99700", "vin's sign flipped"]),
    ("tester_code_flipped.csv", ["DAC step -497.6 mV", "fup and fdn exchanged"]),
    ("tester_decision_vin_flipped.csv", ["dh falls as vin rises", "sign flipped"]),
    ("tester_dh_dl_swapped.csv", ["dh high with dl low", "dh and dl swapped"]),
    ("tester_trip_outside_redundancy.csv", ["trip_high 270.0 mV", "redundancy"]),
])
def test_setup_mistake_named(capsys, case, words):
    code = main([str(CASES / case)])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert len(err.strip().splitlines()) == 1 and err.startswith("tester: ")
    for word in words:
        assert word in err


def test_decisions_alone_give_trip_points(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path, lines({"decision"})))
    assert code == 0
    assert set(figures) == {"trip_high_mv", "trip_low_mv", "flips"}


def test_gain_readings_alone_give_gain(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path, lines({"calibration", "conversion"})))
    assert code == 0
    assert set(figures) == {"gain", "gain_positive", "gain_negative", "dac_step_mv", "dropped"}


def test_columns_in_another_order(tmp_path, capsys):
    rows = [row.split(",") for row in EXAMPLE.read_text().splitlines()]
    order = [7, 6, 5, 4, 3, 2, 1, 0]
    code, figures, _ = run(capsys, write(tmp_path, [",".join(row[i] for i in order) for row in rows]))
    assert code == 0
    assert float(figures["trip_low_mv"]) == pytest.approx(-118.0, abs=1e-6)


def failure(tmp_path, capsys, rows):
    code = main([write(tmp_path, rows)])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1 and err.startswith("tester: ")
    return err


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_usage_without_a_file(capsys):
    assert main([]) == 2


@pytest.mark.parametrize("header, words", [
    ("kind,position,code,vin,tp,tn,dh", ["lacks dl"]),
    ("kind,position,code,vin,tp,tn,dh,dl,extra", ["unknown column 'extra'"]),
    ("kind,position,code,vin,vp,tn,dh,dl", ["lacks tp", "unknown column 'vp'"]),
    ("kind,position,code,vin,tp,tp,dh,dl", ["lacks tn", "repeats tp"]),
    ("kind;position;code;vin;tp;tn;dh;dl", ["comma separated"]),
    ("", ["empty file"]),
])
def test_bad_header_fails(tmp_path, capsys, header, words):
    rows = EXAMPLE.read_text().splitlines()
    if header:
        rows[0] = header
    else:
        rows = []
    err = failure(tmp_path, capsys, rows)
    for word in words:
        assert word in err


@pytest.mark.parametrize("line, bad", [
    (5, "conversion,,1,0.4x,0.750350,0.448980,,"),
    (5, "conversion,,1,nan,0.750350,0.448980,,"),
    (2, "calibration,01,,,0.849750,,,"),
    (2, "calibration,1,,,0.849750,0.349580,,"),
    (2, "calibration,01,,0.1,0.849750,0.349580,,"),
    (3, "calibration,01,,,0.849750,0.349580,,"),
    (5, "conversion,,2,0.400,0.750350,0.448980,,"),
    (5, "conversion,,0.5,0.400,0.750350,0.448980,,"),
    (13, "decision,,,-0.200,,,0,low"),
    (13, "decision,,,-0.200,,,0,2"),
    (13, "decision,,,-0.200,,,0"),
    (13, "ramp,,,-0.200,,,0,0"),
])
def test_bad_row_fails_with_its_line(tmp_path, capsys, line, bad):
    rows = EXAMPLE.read_text().splitlines()
    rows[line - 1] = bad
    err = failure(tmp_path, capsys, rows)
    assert f"line {line}:" in err


@pytest.mark.parametrize("kinds", [{"calibration"}, {"conversion"}, set()])
def test_readings_without_a_figure_fail(tmp_path, capsys, kinds):
    failure(tmp_path, capsys, lines(kinds))


def test_one_residue_sign_fails(tmp_path, capsys):
    rows = [row for row in lines({"calibration", "conversion"}) if ",-1," not in row and ",0,-0.1" not in row]
    failure(tmp_path, capsys, rows)


def test_ramp_without_transition_fails(tmp_path, capsys):
    rows = [HEADER] + [f"decision,,,{0.01 * k:.2f},,,0,1" for k in range(10)]
    failure(tmp_path, capsys, rows)


def test_bad_gain_fails_even_with_good_trip_points(tmp_path, capsys):
    rows = [row for row in lines({"calibration", "conversion", "decision"}) if not row.startswith("calibration,10")]
    failure(tmp_path, capsys, rows)


@pytest.mark.parametrize("high, low, passed", [
    (65.0, -65.0, (True, True)),
    (185.0, -185.0, (True, True)),
    (64.9, -118.0, (False, True)),
    (130.0, -64.9, (True, False)),
    (185.1, -118.0, (False, True)),
    (130.0, -185.1, (True, False)),
])
def test_trip_windows(high, low, passed):
    results = [("trip_high_mv", high, ".1f"), ("trip_low_mv", low, ".1f")]
    assert tuple(verdict[-1] for verdict in checks.verdicts(results)) == passed


@pytest.mark.parametrize("gain, step", [(1.0, 0.4976), (4.0, 0.4976), (1.997, 0.2488), (1.997, 0.9952)])
def test_gain_or_step_off_by_two_fails(gain, step):
    with pytest.raises(checks.CheckError):
        checks.gain(gain, step)


def test_working_gain_and_step_pass():
    checks.gain(1.9954, 0.4967)
    checks.gain(2.0028, 0.5002)


@pytest.mark.parametrize("high, low", [(0.26, -0.118), (0.13, -0.26), (-0.01, -0.118), (0.13, 0.01)])
def test_trip_outside_the_redundancy_fails(high, low):
    with pytest.raises(checks.CheckError, match="redundancy"):
        checks.trip(high, low)
