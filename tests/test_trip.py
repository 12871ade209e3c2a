import numpy as np
import pytest

from benches import trip


def ramp(center, count=60, step=0.002):
    return center + step * (np.arange(count) - (count - 1) / 2)


def table_text(vh, hp, hn, vl, lp, ln):
    lines = [" " + " ".join(trip.COLUMNS)]
    for k in range(len(vh)):
        values = (25e-9 * k + 20e-9, vh[k], hp[k], hn[k], vl[k], lp[k], ln[k])
        lines.append(" " + " ".join(f"{value:.9e}" for value in values))
    return "\n".join(lines) + "\n"


def outputs(decided, vdd=1.2):
    decided = np.asarray(decided)
    return vdd * decided, vdd * (1 - decided)


def test_known_trip_point():
    inputs = ramp(0.125)
    decided = (inputs > 0.1317).astype(int)
    # last low at 0.130, first high at 0.132
    assert trip.trip_point(inputs, decided) == pytest.approx(0.131, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_ramp_direction_does_not_matter(reverse):
    inputs = ramp(-0.125)
    decided = (inputs > -0.1405).astype(int)
    if reverse:
        inputs, decided = inputs[::-1], decided[::-1]
    assert trip.trip_point(inputs, decided) == pytest.approx(-0.141, abs=1e-9)


def test_ramp_started_part_way_along():
    inputs = np.roll(ramp(-0.125, count=40, step=0.003), -10)
    decided = (inputs > -0.1210).astype(int)
    # last low at -0.1235, first high at -0.1205
    assert trip.trip_point(inputs, decided) == pytest.approx(-0.122, abs=1e-9)


def test_one_flip_is_centred():
    inputs = np.array([0.10, 0.11, 0.12, 0.13, 0.14, 0.15])
    decided = np.array([0, 0, 1, 0, 1, 1])
    assert trip.trip_point(inputs, decided) == pytest.approx(0.125)


def test_two_flips_fail():
    inputs = np.array([0.10, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16])
    decided = np.array([0, 1, 0, 1, 0, 1, 1])
    with pytest.raises(trip.MeasureError):
        trip.trip_point(inputs, decided)


def test_inverted_decisions_fail():
    inputs = ramp(0.125)
    decided = (inputs < 0.125).astype(int)
    with pytest.raises(trip.MeasureError):
        trip.trip_point(inputs, decided)


@pytest.mark.parametrize("level", [0, 1])
def test_missing_transition_fails(level):
    inputs = ramp(0.125)
    with pytest.raises(trip.MeasureError):
        trip.trip_point(inputs, np.full(len(inputs), level))


def test_unresolved_pair_fails():
    positive = np.array([0.0, 0.6, 1.2])
    negative = np.array([1.2, 0.6, 0.0])
    with pytest.raises(trip.MeasureError):
        trip.decisions(positive, negative)


def test_swapped_outputs_swap_decisions():
    positive, negative = outputs([0, 0, 1, 1])
    assert list(trip.decisions(positive, negative)) == [0, 0, 1, 1]
    assert list(trip.decisions(negative, positive)) == [1, 1, 0, 0]


def run_main(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "trip.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = trip.main()
    return status, capsys.readouterr().out


def test_main_prints_both_points(tmp_path, monkeypatch, capsys):
    vh, vl = ramp(0.125), ramp(-0.125)
    hp, hn = outputs(vh > 0.1369)
    lp, ln = outputs(vl > -0.1150)
    status, out = run_main(tmp_path, monkeypatch, capsys, table_text(vh, hp, hn, vl, lp, ln))
    assert status == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["hi_mv"]) == pytest.approx(137.0, abs=1e-6)
    assert float(figures["lo_mv"]) == pytest.approx(-115.0, abs=1e-6)


def test_main_fails_without_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trip.main() != 0
    assert "hi_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["header", "text", "short_row", "nan"])
def test_main_fails_on_garbled_table(tmp_path, monkeypatch, capsys, damage):
    vh, vl = ramp(0.125), ramp(-0.125)
    hp, hn = outputs(vh > 0.125)
    lp, ln = outputs(vl > -0.125)
    lines = table_text(vh, hp, hn, vl, lp, ln).splitlines()
    if damage == "header":
        lines[0] = " time vh hp hn"
    elif damage == "text":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:5])
    else:
        fields = lines[5].split()
        fields[2] = "nan"
        lines[5] = " ".join(fields)
    status, out = run_main(tmp_path, monkeypatch, capsys, "\n".join(lines) + "\n")
    assert status != 0
    assert "hi_mv" not in out
