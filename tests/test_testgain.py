import numpy as np
import pytest

from benches import testgain

PERIOD = 1e-6
VDD = 1.2
VREF = 0.5
NAMES = ["time", "v(p1e)", "v(p2e)", "v(tsel1)", "v(tsel0)", "v(fen)", "v(fup)", "v(fdn)",
         "v(vinp)", "v(vinn)", "v(tp)", "v(tn)", "v(voutp)", "v(voutn)"]


# calibration positions and the levels that the buffers see in them, then the residue
POSITIONS = [(0.6e-6, "01", 0.85, 0.35), (1.2e-6, "11", 0.35, 0.85), (1.8e-6, "10", 0.6, 0.6)]


def waveforms(cycles, step=1e-9):
    """cycles: (code or None for a warm-up, vin, internal gain, pin gain or None for equal)."""
    time = np.arange(0, len(cycles) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), len(cycles) - 1)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns["time"] = time
    columns["v(p1e)"] = np.where(phase < 464e-9, VDD, 0.0)
    columns["v(p2e)"] = np.where((phase >= 500e-9) & (phase < 964e-9), VDD, 0.0)
    for k, (code, vin, gain, pins) in enumerate(cycles):
        here = index == k
        amplify = here & (phase >= 500e-9)
        columns["v(fen)"][here] = 0.0 if code is None else VDD
        columns["v(fup)"][here] = VDD if code == 1 else 0.0
        columns["v(fdn)"][here] = VDD if code == -1 else 0.0
        columns["v(vinp)"][here] = 0.6 + vin / 2
        columns["v(vinn)"][here] = 0.6 - vin / 2
        residue = gain * vin - (code or 0) * VREF
        pin_residue = (gain if pins is None else pins) * vin - (code or 0) * VREF
        # a late ramp stands for settling, so a reading taken early in p2 would be wrong
        ramp = np.clip((phase - 500e-9) / 300e-9, 0, 1)
        columns["v(voutp)"][amplify] = 0.6 + (residue * ramp[amplify]) / 2
        columns["v(voutn)"][amplify] = 0.6 - (residue * ramp[amplify]) / 2
        columns["v(tp)"][amplify] = 0.6 + (pin_residue * ramp[amplify]) / 2
        columns["v(tn)"][amplify] = 0.6 - (pin_residue * ramp[amplify]) / 2
    columns["v(voutp)"][~(phase >= 500e-9)] = 0.6
    columns["v(voutn)"][~(phase >= 500e-9)] = 0.6
    columns["v(tp)"][~(phase >= 500e-9)] = 0.6
    columns["v(tn)"][~(phase >= 500e-9)] = 0.6
    start = 0.0
    for end, position, level_p, level_n in POSITIONS:
        here = (time >= start) & (time < end)
        columns["v(tsel1)"][here] = VDD * int(position[0])
        columns["v(tsel0)"][here] = VDD * int(position[1])
        columns["v(tp)"][here] = level_p
        columns["v(tn)"][here] = level_n
        start = end
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in NAMES) + "\n")
        for row in zip(*(columns[name] for name in NAMES)):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def standard(pins_positive, pins_negative, internal=2.0):
    return [(None, -0.5, internal, None), (None, 0.5, internal, None),
            (1, 0.4, internal, pins_positive), (-1, -0.4, internal, pins_negative),
            (1, 0.5, internal, pins_positive), (-1, -0.5, internal, pins_negative)]


def run(tmp_path, monkeypatch, capsys, columns):
    write(tmp_path / "testgain.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = testgain.main([])
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_known_answer(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, waveforms(standard(1.996, 1.996)))
    assert code == 0
    assert figures["err_pct"] == pytest.approx(-0.2, abs=0.002)
    assert figures["gain"] == pytest.approx(2.0, abs=1e-4)


def test_equal_gains_read_zero(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, waveforms(standard(2.0, 2.0)))
    assert code == 0
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.002)


def test_swapped_residue_reads_minus_200(tmp_path, monkeypatch, capsys):
    columns = waveforms(standard(2.0, 2.0))
    late = columns["time"] >= 1.8e-6
    columns["v(tp)"][late], columns["v(tn)"][late] = columns["v(tn)"][late], columns["v(tp)"][late]
    code, figures = run(tmp_path, monkeypatch, capsys, columns)
    assert code == 0
    assert figures["err_pct"] == pytest.approx(-200.0, abs=0.1)


def test_swapped_pins_fail_calibration(tmp_path, monkeypatch, capsys):
    columns = waveforms(standard(2.0, 2.0))
    columns["v(tp)"], columns["v(tn)"] = columns["v(tn)"], columns["v(tp)"]
    code, figures = run(tmp_path, monkeypatch, capsys, columns)
    assert code == 1
    assert figures == {}


def test_calibration_offsets_move_the_dac_step(tmp_path, monkeypatch, capsys):
    # Both buffers read 1 mV high at VREFP (the NMOS pair) and the residues carry no offset, so
    # the correction takes 1 mV off each positive reading and adds 1 mV to each negative one.
    columns = waveforms(standard(2.0, 2.0))
    time = columns["time"]
    columns["v(tp)"][time < 0.6e-6] += 1e-3
    columns["v(tn)"][(time >= 0.6e-6) & (time < 1.2e-6)] += 1e-3
    code, figures = run(tmp_path, monkeypatch, capsys, columns)
    assert code == 0
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.002)
    assert figures["dac_step_mv"] == pytest.approx(501.0, abs=0.01)


def test_missing_position_fails(tmp_path, monkeypatch, capsys):
    columns = waveforms(standard(2.0, 2.0))
    vcm_position = (columns["time"] >= 1.2e-6) & (columns["time"] < 1.8e-6)
    columns["v(tsel1)"][vcm_position] = 0.0
    code, figures = run(tmp_path, monkeypatch, capsys, columns)
    assert code == 1
    assert figures == {}


def test_warm_up_is_not_judged(tmp_path, monkeypatch, capsys):
    cycles = standard(2.0, 2.0)
    cycles[1] = (None, 0.5, 2.0, 1.5)
    code, figures = run(tmp_path, monkeypatch, capsys, waveforms(cycles))
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("order", ["positive first", "negative first"])
def test_groups_of_unequal_size_weigh_alike(tmp_path, monkeypatch, capsys, order):
    # three readings of one sign at +0.2%, two of the other at -0.2%: the groups average to zero,
    # while a fit over all five readings would lean to the larger group
    big = [(1, vin, 2.0, 2.004) for vin in (0.4, 0.45, 0.5)]
    small = [(-1, vin, 2.0, 1.996) for vin in (-0.4, -0.5)]
    if order == "negative first":
        big = [(-1, -vin, 2.0, 2.004) for _, vin, _, _ in big]
        small = [(1, -vin, 2.0, 1.996) for _, vin, _, _ in small]
    cycles = [(None, 0.0, 2.0, None)] * 2 + big + small
    code, figures = run(tmp_path, monkeypatch, capsys, waveforms(cycles))
    assert code == 0
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.002)


def test_reading_is_taken_at_the_end_of_p2(tmp_path, monkeypatch, capsys):
    columns = waveforms(standard(2.0, 2.0))
    phase = np.mod(columns["time"], PERIOD)
    # a disturbance when the copy samples, after p2e falls, must not reach the reading
    kick = (phase >= 964e-9) & (phase < 990e-9)
    columns["v(tp)"][kick] = 0.6 + 1.1 * (columns["v(tp)"][kick] - 0.6)
    code, figures = run(tmp_path, monkeypatch, capsys, columns)
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.002)


def test_one_sign_only_fails(tmp_path, monkeypatch, capsys):
    cycles = [(None, 0.0, 2.0, None)] * 2 + [(1, 0.4, 2.0, None), (1, 0.5, 2.0, None)]
    code, figures = run(tmp_path, monkeypatch, capsys, waveforms(cycles))
    assert code == 1
    assert figures == {}


def test_dead_stage_fails(tmp_path, monkeypatch, capsys):
    columns = waveforms(standard(2.0, 2.0))
    for name in ("v(voutp)", "v(voutn)", "v(tp)", "v(tn)"):
        columns[name][:] = 0.6
    code, figures = run(tmp_path, monkeypatch, capsys, columns)
    assert code == 1
    assert figures == {}


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert testgain.main([]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "testgain.dat", waveforms(standard(2.0, 2.0)))
    lines = (tmp_path / "testgain.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "testgain.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert testgain.main([]) == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    columns = waveforms(standard(2.0, 2.0))
    write(tmp_path / "testgain.dat", columns)
    text = (tmp_path / "testgain.dat").read_text().replace("v(tn)", "v(tx)")
    (tmp_path / "testgain.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert testgain.main([]) == 1
    assert capsys.readouterr().out == ""


def sample_folder(root, name, text):
    folder = root / "spec" / "testgain" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


def test_report_counts_samples_within_the_limit(tmp_path):
    sample_folder(tmp_path, "tt_temp_27_vdd_1.2", "err_pct = 0.01\n")
    sample_folder(tmp_path, "tt_temp_27_vdd_1.2_sample_1", "err_pct = 0.15\ngain = 1.99\n")
    sample_folder(tmp_path, "tt_temp_27_vdd_1.2_sample_2", "err_pct = -0.25\ngain = 1.99\n")
    sample_folder(tmp_path, "tt_temp_27_vdd_1.2_sample_10", "err_pct = -0.19\ngain = 1.99\n")
    samples = testgain.sample_figures(str(tmp_path))
    assert list(samples) == [1, 2, 10]
    text, passed = testgain.report(samples, "make testgain-mismatch")
    assert not passed
    assert "2 of 3 samples lie within +/-0.2 %." in text
    assert "make testgain-mismatch" in text
    assert "-0.2500" in text


def test_report_passes_only_when_all_are_within(tmp_path):
    for number, value in ((1, "0.15"), (2, "-0.199")):
        sample_folder(tmp_path, f"tt_sample_{number}", f"err_pct = {value}\n")
    text, passed = testgain.report(testgain.sample_figures(str(tmp_path)), "command")
    assert passed
    assert "2 of 2 samples" in text


@pytest.mark.parametrize("text", [None, "", "err_pct = x0.1\n", "gain = 2.0\n"])
def test_report_counts_a_sample_without_figure_as_failed(tmp_path, text):
    sample_folder(tmp_path, "tt_sample_1", "err_pct = 0.01\n")
    sample_folder(tmp_path, "tt_sample_2", text)
    samples = testgain.sample_figures(str(tmp_path))
    assert samples[2] is None
    report, passed = testgain.report(samples, "command")
    assert not passed
    assert "1 of 2 samples" in report
    assert "no value" in report


def test_report_without_samples_fails(tmp_path, capsys):
    sample_folder(tmp_path, "tt_temp_27_vdd_1.2", "err_pct = 0.01\n")
    assert testgain.main(["report", str(tmp_path), str(tmp_path / "out.rst"), "command"]) == 1
    assert not (tmp_path / "out.rst").exists()
