import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import rows  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_typical_takes_tt_only(tmp_path):
    values = rows.read_values(write_values(tmp_path / "v.csv", [
        "power,tt temp=27.0 vdd=1.2,2.70,mW,schematic",
        "power,ss_hot temp=27.0 vdd=1.2,2.95,mW,schematic",
        "settling,ss_hot,0.31,mV,schematic",
    ]))
    assert rows.typical_text(values["power"], "mW") == "2.7 mW"
    assert rows.typical_text(values["settling"], "mV") == "-"


def test_typical_of_a_three_sigma_row_gives_both_ends_in_order(tmp_path):
    for order in ([136.12, 105.38], [105.38, 136.12]):
        lines = [f'trip_high,"tt, 3sigma",{value},mV,schematic' for value in order]
        values = rows.read_values(write_values(tmp_path / "v.csv", lines))
        assert rows.typical_text(values["trip_high"], "mV") == "105.4 to 136.1 mV"


def test_corner_named_like_tt_is_not_tt(tmp_path):
    values = rows.read_values(write_values(tmp_path / "v.csv", ["x,ttx,1.0,mV,schematic"]))
    assert rows.typical_text(values["x"], "mV") == "-"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.read_values(write_values(tmp_path / "v.csv", ["power,tt,abc,mW,schematic"]))
    (tmp_path / "w.csv").write_text("name,corner\npower,tt\n")
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path / "w.csv")
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path / "missing.csv")
