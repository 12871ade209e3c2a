import subprocess
import sys
from pathlib import Path

import pytest

from tester.readings import main

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "readings.csv"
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
    return code, dict(line.split(" = ") for line in out.splitlines()), err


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


def test_swapped_pins_read_negative_gain(tmp_path, capsys):
    rows = []
    for row in lines({"calibration", "conversion"}):
        cells = row.split(",")
        if cells[0] == "conversion":
            cells[4], cells[5] = cells[5], cells[4]
        rows.append(",".join(cells))
    code, figures, _ = run(capsys, write(tmp_path, rows))
    assert code == 0
    assert float(figures["gain"]) == pytest.approx(-1.997, abs=1e-3)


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


@pytest.mark.parametrize("header", ["kind,position,code,vin,tp,tn,dh", "kind,position,code,vin,tp,tn,dh,dl,extra",
                                    "kind,position,code,vin,vp,tn,dh,dl", ""])
def test_bad_header_fails(tmp_path, capsys, header):
    rows = EXAMPLE.read_text().splitlines()
    if header:
        rows[0] = header
    else:
        rows = []
    failure(tmp_path, capsys, rows)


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
