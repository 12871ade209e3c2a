from pathlib import Path

import pytest

from benches.table import MeasureError
from model import icarus, params

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VREF = 0.5
UNIT_C = 62.5e-15

# huge gain, a loop far faster than p2, nothing drawn, no static terms
IDEAL = {"a0": 1e9, "unity_hz": 50e9, "pole2_hz": 500e9, "slew_rise": 1e12, "slew_fall": 1e12,
         "unit_c": UNIT_C, "unit_area": 40.96,
         "cf_p_units": 4, "csa_p_units": 2, "csb_p_units": 2, "cf_n_units": 4, "csa_n_units": 2, "csb_n_units": 2,
         "cp_p": 0.0, "cp_n": 0.0, "copy_tau": 1e-12, "tail_gain": 0.0, "tail_tau": 0.0,
         "trip_hi": 0.125, "trip_lo": -0.125, "vcmi": 0.4, "reset_out": 0.0, "temp_c": 27.0,
         "mismatch": 0, "noise": 0, "static_gain": 0.0, "static_step": 0.0, "static_offset": 0.0}


def write_values(path, values):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))


def run_stage(folder, bench, values):
    """(vin, code, residue) of each conversion that the testbench prints."""
    write_values(folder / f"{bench.removesuffix('_tb')}.txt", values)
    rows = []
    for line in icarus.run(bench, [CASES / f"{bench}.sv"], folder):
        words = line.split()
        if len(words) == 4 and "$finish" not in line:
            high, low = int(words[1]), int(words[2])
            assert (high, low) != (1, 0), "dh without dl"
            rows.append((float(words[0]), high + low - 1, float(words[3])))
    return rows


def test_ideal_residue_and_codes(tmp_path):
    rows = run_stage(tmp_path, "stage_ideal_tb", IDEAL)
    codes = {0.5: 1, 0.3: 1, 0.1: 0, 0.0: 0, -0.1: 0, -0.3: -1, -0.5: -1}
    assert sorted(vin for vin, _, _ in rows) == sorted(codes)
    for vin, code, residue in rows:
        assert code == codes[vin], vin
        assert residue == pytest.approx(2 * vin - code * VREF, abs=1e-6), vin


def test_finite_gain_error(tmp_path):
    a0, cp = 50.0, 100e-15
    cs = cf = 4 * UNIT_C
    rows = run_stage(tmp_path, "stage_ideal_tb", {**IDEAL, "a0": a0, "cp_p": cp, "cp_n": cp})

    # Each summing node keeps its sampled charge: cs (x - r) + cf (x - out) + cp x = -(cs + cf) vin,
    # and the OTA closes it with x = -out / a0 (differential), so
    # out = ((cs + cf) vin - cs D Vref) / (cf + (cs + cf + cp) / a0).
    for vin, code, residue in rows:
        expected = ((cs + cf) * vin - cs * code * VREF) / (cf + (cs + cf + cp) / a0)
        assert residue == pytest.approx(expected, abs=2e-6), vin

    # about -4.6 % here, so half or twice the error is far outside the tolerance
    gain_error = cf / (cf + (cs + cf + cp) / a0) - 1
    assert gain_error == pytest.approx(-0.0458, abs=1e-3)
    for vin, code, residue in rows:
        if code == 0 and vin != 0:
            assert residue / (2 * vin) - 1 == pytest.approx(gain_error, abs=2e-5)


def test_slewing_rates_by_direction(tmp_path):
    rise, fall, copy_tau = 0.05e9, 0.02e9, 1e-12
    # The model moves in 0.1 ns steps, so a p2 of 2.05 ns ends on the step at 2.0 ns.
    (tmp_path / "stage_steps.txt").write_text("0.1 2.05 0.1\n-0.1 2.05 -0.1\n0.1 11.05 0.1\n-0.1 11.05 -0.1\n")
    rows = run_stage(tmp_path, "stage_step_tb",
                     {**IDEAL, "slew_rise": rise, "slew_fall": fall, "copy_tau": copy_tau})

    # from the reset level (0 V) towards +-0.2 V, each direction at its own rate, with the copy
    # trailing the OTA by rate * copy_tau
    short = 2.0e-9
    assert [code for _, code, _ in rows] == [0, 0, 0, 0]
    assert rows[0][2] == pytest.approx(rise * (short - copy_tau), abs=1e-6)
    assert rows[1][2] == pytest.approx(-fall * (short - copy_tau), abs=1e-6)
    assert 0.2 - rows[0][2] == pytest.approx(0.1, abs=1e-4)
    assert -0.2 - rows[1][2] == pytest.approx(-0.16, abs=1e-4)

    # a long p2 reaches the target after slewing, 4 ns up and 10 ns down
    assert rows[2][2] == pytest.approx(0.2, abs=1e-6)
    assert rows[3][2] == pytest.approx(-0.2, abs=1e-6)


def test_sample_and_decision_at_the_fall_of_p1e(tmp_path):
    # the input moves to the other side 0.1 ns after p1e falls, before p1 falls and p2 rises
    (tmp_path / "stage_steps.txt").write_text("0.1 11.05 -0.4\n-0.3 11.05 0.4\n")
    rows = run_stage(tmp_path, "stage_step_tb", IDEAL)
    assert [(code, round(residue, 6)) for _, code, residue in rows] == [(0, 0.2), (-1, -0.1)]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        icarus.run("stage_ideal_tb", [CASES / "stage_ideal_tb.sv"], tmp_path)
    assert "cannot open stage_ideal.txt" in (tmp_path / "stage_ideal_tb.log").read_text()


def test_static_terms(tmp_path):
    gain, step, offset = 0.004, -0.0015, 0.0007
    rows = run_stage(tmp_path, "stage_ideal_tb",
                     {**IDEAL, "static_gain": gain, "static_step": step, "static_offset": offset})

    # codes -1, 0 and +1 each shift by their own step, so a swapped sign or a step taken per
    # volt would miss by a millivolt or more
    assert {code for _, code, _ in rows} == {-1, 0, 1}
    for vin, code, residue in rows:
        ideal = 2 * vin - code * VREF
        assert residue == pytest.approx(ideal * (1 + gain) + step * code + offset, abs=2e-6), vin


@pytest.mark.parametrize("name", ["a0", "static_step", "mismatch"])
def test_missing_parameter_fails(tmp_path, name):
    values = {key: value for key, value in IDEAL.items() if key != name}
    with pytest.raises(MeasureError):
        run_stage(tmp_path, "stage_ideal_tb", values)
    assert f"no value for {name}" in (tmp_path / "stage_ideal_tb.log").read_text()


def test_repeated_parameter_fails(tmp_path):
    write_values(tmp_path / "stage_ideal.txt", IDEAL)
    with open(tmp_path / "stage_ideal.txt", "a") as handle:
        handle.write("a0 1000\n")
    with pytest.raises(MeasureError):
        icarus.run("stage_ideal_tb", [CASES / "stage_ideal_tb.sv"], tmp_path)
    assert "a0 given twice" in (tmp_path / "stage_ideal_tb.log").read_text()


def test_comment_lines_are_skipped(tmp_path):
    write_values(tmp_path / "stage_ideal.txt", IDEAL)
    text = (tmp_path / "stage_ideal.txt").read_text()
    (tmp_path / "stage_ideal.txt").write_text("# written by a test\n\n" + text)
    lines = icarus.run("stage_ideal_tb", [CASES / "stage_ideal_tb.sv"], tmp_path)
    assert sum(1 for line in lines if len(line.split()) == 4) == 7


def test_product_parameter_file_is_complete():
    assert set(params.read_file(ROOT / "model" / "stage_tt.txt")) == set(params.NAMES)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_stage(tmp_path, "stage_ideal_tb", {**IDEAL, "gain": 3})
    assert "unknown parameter gain" in (tmp_path / "stage_ideal_tb.log").read_text()


# A line that the reader cannot parse must stop the run. Otherwise every line after it is
# dropped and the stage quietly runs on defaults.
def test_unreadable_parameter_value_fails(tmp_path):
    write_values(tmp_path / "stage_ideal.txt", IDEAL)
    text = (tmp_path / "stage_ideal.txt").read_text().replace("a0 1000000000.0", "a0 fast")
    assert "a0 fast" in text
    (tmp_path / "stage_ideal.txt").write_text(text)
    with pytest.raises(MeasureError):
        icarus.run("stage_ideal_tb", [CASES / "stage_ideal_tb.sv"], tmp_path)


# d1 .. d6, flash code, corrected code, worked by hand from 126 + 64 d1 + 32 d2 + ... + 2 d6 + flash
CORRECTION = [
    ((0, 0, 0, 0, 0, 0), 0, 126),
    ((0, 0, 0, 0, 0, 0), 2, 128),
    ((1, 0, 0, 0, 0, 0), 2, 192),
    ((0, 1, 0, 0, 0, 0), 2, 160),
    ((0, 0, 1, 0, 0, 0), 2, 144),
    ((0, 0, 0, 1, 0, 0), 2, 136),
    ((0, 0, 0, 0, 1, 0), 2, 132),
    ((0, 0, 0, 0, 0, 1), 2, 130),
    ((-1, 0, 0, 0, 0, 0), 1, 63),
    ((1, -1, 0, 1, -1, 0), 1, 163),
    ((0, -1, 1, 0, 0, -1), 3, 111),
    ((1, 1, 1, 1, 1, 1), 3, 255),
    ((-1, -1, -1, -1, -1, -1), 0, 0),
    # No legal set sums above 255 or below 0, so the low clamp is reached only through the
    # unused code 2'b10 (-2): 126 - 128 = -2 would wrap to 254, and -64 to 192.
    ((-2, 0, 0, 0, 0, 0), 0, 0),
    ((-2, -1, -1, -1, -1, -1), 0, 0),
]


def test_correction_adder(tmp_path):
    (tmp_path / "correction_codes.txt").write_text(
        "".join(" ".join(str(value) for value in (*stages, flash)) + "\n" for stages, flash, _ in CORRECTION))
    lines = icarus.run("correction_tb", [CASES / "correction_tb.sv", ROOT / "model" / "cromdac_correction.sv"],
                       tmp_path)
    codes = [int(line.split()[1]) for line in lines if line.startswith("code ")]
    assert codes == [code for _, _, code in CORRECTION]
