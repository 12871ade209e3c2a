import numpy as np
import pytest

from benches import residue, sequence
from benches.table import MeasureError

COLUMNS = ["v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)", "v(dh)", "v(dl)",
           "v(xnext.sump)", "v(xnext.sumn)",
           "v(xnext.xmdac.bfp)", "v(xnext.xmdac.bap)", "v(xnext.xmdac.bbp)",
           "v(xnext.xmdac.bfn)", "v(xnext.xmdac.ban)", "v(xnext.xmdac.bbn)",
           "i(vsup)", "i(vrp)", "i(vrn)", "i(vcms)",
           "v(vsup)", "v(vrp_src)", "v(vrn_src)", "v(vcm_src)",
           "v(voutp)", "v(voutn)", "i(v.xnext.vladder)", "i(v.xnext.vcmsense)"]


def ideal_table(cycles, errors=None, plate_errors=None, residues=None, flip_high=(), common=None,
                period_ns=sequence.PERIOD_NS, gap_ns=sequence.NON_OVERLAP_NS):
    """Signals of a perfect stage, with optional errors (V) on chosen cycles."""
    common = common or {}
    errors = errors or {}
    plate_errors = plate_errors or {}
    residues = residues or {}
    times = sequence.instants(cycles, period_ns, gap_ns)
    time = np.arange(0.0, times[-1].end, 0.05) * 1e-9
    table = {name: np.zeros_like(time) for name in COLUMNS}
    table["time"] = time
    table["v(vrefp)"][:] = 0.85
    table["v(vrefn)"][:] = 0.35
    table["v(vsup)"][:] = 1.2
    table["v(vrp_src)"][:] = 0.85
    table["v(vrn_src)"][:] = 0.35
    table["v(vcm_src)"][:] = 0.6
    table["i(vsup)"][:] = -1e-3
    table["i(vrp)"][:] = -10e-6
    table["i(vrn)"][:] = 10e-6
    table["v(xnext.sump)"][:] = 0.4
    table["v(xnext.sumn)"][:] = 0.4
    for k, (cycle, span) in enumerate(zip(cycles, times)):
        inside = (time >= span.start * 1e-9) & (time < span.end * 1e-9)
        high = cycle.vin > 0.125
        low = cycle.vin > -0.125
        if k in flip_high:
            high = not high
        code = 1 if high else (-1 if not low else 0)
        value = residues.get(k, 2 * cycle.vin - code * 0.5) + errors.get(k, 0.0)
        table["v(vinp)"][inside] = 0.6 + cycle.vin / 2
        table["v(vinn)"][inside] = 0.6 - cycle.vin / 2
        table["v(dh)"][inside] = 1.2 if high else 0.0
        table["v(dl)"][inside] = 1.2 if low else 0.0
        table["v(voutp)"][inside] = 0.6 + common.get(k, 0.0) + value / 2
        table["v(voutn)"][inside] = 0.6 + common.get(k, 0.0) - value / 2
        for plate in ("bf", "ba", "bb"):
            extra = plate_errors.get((k, plate), 0.0)
            table[f"v(xnext.xmdac.{plate}p)"][inside] = 0.6 + value / 2 + extra
            table[f"v(xnext.xmdac.{plate}n)"][inside] = 0.6 - value / 2
    return table


def write(path, table):
    names = ["time"] + COLUMNS
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def judged_index(cycles, n):
    return [k for k, c in enumerate(cycles) if c.role][n]


def test_perfect_stage():
    figures = residue.stage_figures(ideal_table(sequence.STAGE))
    assert figures["res_err_mv"] < 0.01
    assert figures["bad_codes"] == 0
    assert figures["power_mw"] == pytest.approx(1.2 + 0.0085 - 0.0035, rel=1e-6)


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_known_error_either_sign(error):
    k = judged_index(sequence.STAGE, 5)
    figures = residue.stage_figures(ideal_table(sequence.STAGE, errors={k: error}))
    assert figures["res_err_mv"] == pytest.approx(3.0, abs=0.01)


def test_largest_error_whatever_its_place():
    first, last = judged_index(sequence.STAGE, 0), judged_index(sequence.STAGE, 15)
    a = residue.stage_figures(ideal_table(sequence.STAGE, errors={first: 2e-3, last: 1e-3}))
    b = residue.stage_figures(ideal_table(sequence.STAGE, errors={first: 1e-3, last: 2e-3}))
    assert a["res_err_mv"] == pytest.approx(2.0, abs=0.01)
    assert b["res_err_mv"] == pytest.approx(2.0, abs=0.01)


def test_capacitor_weights():
    # Cf holds half of a side's charge, so 4 mV on its plate alone is 2 mV
    k = judged_index(sequence.STAGE, 3)
    table = ideal_table(sequence.STAGE, plate_errors={(k, "bf"): 4e-3})
    assert residue.stage_figures(table)["res_err_mv"] == pytest.approx(2.0, abs=0.01)
    table = ideal_table(sequence.STAGE, plate_errors={(k, "ba"): 4e-3})
    assert residue.stage_figures(table)["res_err_mv"] == pytest.approx(1.0, abs=0.01)


def test_wrong_decision_is_a_bad_code():
    k = judged_index(sequence.STAGE, 0)   # vin = +0.5, so H must be above
    figures = residue.stage_figures(ideal_table(sequence.STAGE, flip_high={k}))
    assert figures["bad_codes"] == 1
    # residue still follows the wrong code, so the error stays small
    assert figures["res_err_mv"] < 0.01


def test_residue_not_following_code_is_an_error():
    k = judged_index(sequence.STAGE, 1)   # vin = -0.5, residue should be -0.5
    table = ideal_table(sequence.STAGE, residues={k: 0.5})
    assert residue.stage_figures(table)["res_err_mv"] == pytest.approx(1000.0, abs=0.1)


def test_undecided_comparator_is_a_bad_code():
    table = ideal_table(sequence.STAGE)
    k = judged_index(sequence.STAGE, 4)
    span = sequence.instants(sequence.STAGE)[k]
    inside = (table["time"] >= span.start * 1e-9) & (table["time"] < span.end * 1e-9)
    table["v(dh)"][inside] = 0.6
    assert residue.stage_figures(table)["bad_codes"] == 1


def settle_table(up_mv, down_mv):
    roles = {c.role: k for k, c in enumerate(sequence.SETTLE) if c.role}
    return ideal_table(sequence.SETTLE, errors={roles["up"]: up_mv * 1e-3,
                                                roles["down"]: -down_mv * 1e-3})


def test_settle_picks_worst_in_both_orders():
    a = residue.settle_figures(settle_table(1.5, 0.7))
    b = residue.settle_figures(settle_table(0.7, 1.5))
    assert a["err_mv"] == pytest.approx(1.5, abs=0.01)
    assert b["err_mv"] == pytest.approx(1.5, abs=0.01)
    assert a["up_mv"] == pytest.approx(1.5, abs=0.01)
    assert b["down_mv"] == pytest.approx(1.5, abs=0.01)


def test_cli(tmp_path, capsys, monkeypatch):
    write(tmp_path / "stage.dat", ideal_table(sequence.STAGE))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["stage"]) == 0
    out = capsys.readouterr().out
    assert "res_err_mv = " in out and "bad_codes = 0" in out


def test_cli_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["settle"]) == 1


def test_cli_missing_column(tmp_path, monkeypatch):
    table = ideal_table(sequence.STAGE)
    del table["v(dl)"]
    names = ["time"] + [n for n in COLUMNS if n != "v(dl)"]
    np.savetxt(tmp_path / "stage.dat", np.column_stack([table[n] for n in names]),
               header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["stage"]) == 1


def test_cli_garbled(tmp_path, monkeypatch):
    write(tmp_path / "stage.dat", ideal_table(sequence.STAGE))
    text = (tmp_path / "stage.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "stage.dat").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["stage"]) == 1


def test_truncated_run_fails(tmp_path, monkeypatch):
    table = ideal_table(sequence.STAGE)
    keep = table["time"] < 300e-9
    write(tmp_path / "stage.dat", {k: v[keep] for k, v in table.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["stage"]) == 1


def test_generated_sources_are_current(tmp_path):
    sequence.write_all(tmp_path)
    for name in sequence.SCHEDULES:
        committed = (sequence.Path(sequence.__file__).parent / f"{name}_sources.spice").read_text()
        assert (tmp_path / f"{name}_sources.spice").read_text() == committed


def test_settle_final_error_catches_a_stage_that_never_moves():
    roles = {c.role: k for k, c in enumerate(sequence.SETTLE) if c.role}
    stuck = {k: 0.0 for k in roles.values()}
    figures = residue.settle_figures(ideal_table(sequence.SETTLE, residues=stuck))
    assert figures["err_mv"] < 0.01
    assert figures["final_err_mv"] == pytest.approx(500.0, abs=1.0)


@pytest.mark.parametrize("up, down", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_settle_final_error_worst_of_both_steps(up, down):
    roles = {c.role: k for k, c in enumerate(sequence.SETTLE) if c.role}
    table = ideal_table(sequence.SETTLE, errors={roles["up_long"]: up, roles["down_long"]: -down})
    assert residue.settle_figures(table)["final_err_mv"] == pytest.approx(2.0, abs=0.01)


def test_copy_draw_is_not_the_stage_power():
    table = ideal_table(sequence.STAGE)
    table["i(v.xnext.vladder)"][:] = 40e-6
    table["i(v.xnext.vcmsense)"][:] = 5e-6
    # 40 uA across 0.5 V and 5 uA from 0.6 V come off the reference and VCM sources' 5 uW
    expected = 1.2 + 0.0085 - 0.0035 - 0.020 - 0.003
    assert residue.stage_figures(table)["power_mw"] == pytest.approx(expected, rel=1e-6)


def judged_span_mask(table, n):
    span = sequence.instants(sequence.STAGE)[judged_index(sequence.STAGE, n)]
    return (table["time"] >= span.start * 1e-9) & (table["time"] < span.end * 1e-9)


@pytest.mark.parametrize("shift", [4e-3, -4e-3])
def test_common_mode_drift_keeps_its_sign(shift):
    table = ideal_table(sequence.STAGE)
    last = judged_span_mask(table, 15)
    table["v(voutp)"][last] += shift
    table["v(voutn)"][last] += shift
    figures = residue.stage_figures(table)
    assert figures["ocm_drift_mv"] == pytest.approx(1e3 * shift, abs=0.01)
    assert figures["ocm_mv"] == pytest.approx(1e3 * shift, abs=0.01)


def test_drift_is_last_minus_first():
    table = ideal_table(sequence.STAGE)
    first = judged_span_mask(table, 0)
    table["v(voutp)"][first] += 3e-3
    table["v(voutn)"][first] += 3e-3
    assert residue.stage_figures(table)["ocm_drift_mv"] == pytest.approx(-3.0, abs=0.01)


def test_reset_residue_seen_at_the_end_of_p1():
    table = ideal_table(sequence.STAGE)
    assert residue.stage_figures(table)["reset_mv"] > 100
    for n in range(16):
        span = sequence.instants(sequence.STAGE)[judged_index(sequence.STAGE, n)]
        reset = (table["time"] >= span.start * 1e-9) & (table["time"] < (span.start + 12.0) * 1e-9)
        table["v(voutp)"][reset] = 0.6
        table["v(voutn)"][reset] = 0.6
    assert residue.stage_figures(table)["reset_mv"] < 0.01
    span = sequence.instants(sequence.STAGE)[judged_index(sequence.STAGE, 7)]
    reset = (table["time"] >= span.start * 1e-9) & (table["time"] < (span.start + 12.0) * 1e-9)
    table["v(voutp)"][reset] = 0.6 - 0.0125
    table["v(voutn)"][reset] = 0.6 + 0.0125
    assert residue.stage_figures(table)["reset_mv"] == pytest.approx(25.0, abs=0.01)


# judged conversions: 0 is vin +0.5 (residue +0.5), 1 is -0.5, 3 is vin 0 (residue 0),
# 8 is +0.49 (residue +0.48), 15 is -0.5 and the last
def test_common_mode_at_full_scale():
    k = judged_index(sequence.STAGE, 1)
    figures = residue.stage_figures(ideal_table(sequence.STAGE, common={k: -0.012}))
    assert figures["ocm_mv"] == pytest.approx(-12.0, abs=0.01)


def test_common_mode_ignores_small_residues():
    k = judged_index(sequence.STAGE, 3)
    figures = residue.stage_figures(ideal_table(sequence.STAGE, common={k: 0.03}))
    assert figures["ocm_mv"] == pytest.approx(0.0, abs=0.01)


def test_common_mode_furthest_in_both_orders():
    first, other = judged_index(sequence.STAGE, 0), judged_index(sequence.STAGE, 8)
    a = residue.stage_figures(ideal_table(sequence.STAGE, common={first: 0.008, other: -0.015}))
    b = residue.stage_figures(ideal_table(sequence.STAGE, common={first: -0.015, other: 0.008}))
    assert a["ocm_mv"] == pytest.approx(-15.0, abs=0.01)
    assert b["ocm_mv"] == pytest.approx(-15.0, abs=0.01)


def test_common_mode_taken_at_the_end_of_p2():
    # an offset that appears only after p2e falls must not count
    table = ideal_table(sequence.STAGE)
    k = judged_index(sequence.STAGE, 15)
    span = sequence.instants(sequence.STAGE)[k]
    late = table["time"] > (span.judge + 0.2) * 1e-9
    table["v(voutp)"][late] += 0.05
    table["v(voutn)"][late] += 0.05
    assert residue.stage_figures(table)["ocm_mv"] == pytest.approx(0.0, abs=0.01)


def test_common_mode_without_full_scale_residue_fails():
    cycles = [sequence.Cycle(v.vin if abs(v.vin) < 0.45 else 0.0, role=v.role) for v in sequence.STAGE]
    with pytest.raises(residue.MeasureError):
        residue.stage_figures(ideal_table(cycles))


STAGE_FIGURES = "res_err_mv = {err}\nbad_codes = {bad}\npower_mw = 1.9\nocm_drift_mv = 0.4\nocm_mv = {ocm}\nreset_mv = 0.4\n"


def stage_sample(root, name, text):
    folder = root / "spec" / "stage" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_record_judges_every_sample(tmp_path):
    stage_sample(tmp_path, "ss_bcs_hot", STAGE_FIGURES.format(err=1.0, bad=0, ocm=-5))
    stage_sample(tmp_path, "ss_bcs_hot_sample_1", STAGE_FIGURES.format(err=2.0, bad=0, ocm=-19.5))
    stage_sample(tmp_path, "ss_bcs_hot_sample_2", STAGE_FIGURES.format(err=2.0, bad=0, ocm=20.5))
    stage_sample(tmp_path, "ss_bcs_hot_sample_3", STAGE_FIGURES.format(err=4.0, bad=0, ocm=0))
    stage_sample(tmp_path, "ss_bcs_hot_sample_4", STAGE_FIGURES.format(err=1.0, bad=1, ocm=0))
    stage_sample(tmp_path, "ss_bcs_hot_sample_10", STAGE_FIGURES.format(err=3.9, bad=0, ocm=-20))
    samples = residue.sample_figures(str(tmp_path))
    assert list(samples) == [1, 2, 3, 4, 10]
    text, passed = residue.report(samples, "make stage-mismatch")
    assert not passed
    assert "2 of 5 samples pass." in text
    assert "make stage-mismatch" in text


def test_record_passes_when_all_pass(tmp_path):
    for number in (1, 2):
        stage_sample(tmp_path, f"ss_bcs_hot_sample_{number}", STAGE_FIGURES.format(err=1.5, bad=0, ocm=-12))
    text, passed = residue.report(residue.sample_figures(str(tmp_path)), "command")
    assert passed
    assert "2 of 2 samples pass." in text


@pytest.mark.parametrize("text", ["", "res_err_mv = 1.0\n", "res_err_mv = 1.0\nbad_codes = x\n"])
def test_record_counts_a_sample_without_figures_as_failed(tmp_path, text):
    stage_sample(tmp_path, "ss_bcs_hot_sample_1", STAGE_FIGURES.format(err=1.5, bad=0, ocm=-12))
    stage_sample(tmp_path, "ss_bcs_hot_sample_2", text)
    samples = residue.sample_figures(str(tmp_path))
    assert samples[2] is None
    report, passed = residue.report(samples, "command")
    assert not passed
    assert "1 of 2 samples pass." in report
    assert "no value" in report


def test_record_without_samples_fails(tmp_path):
    stage_sample(tmp_path, "ss_bcs_hot", STAGE_FIGURES.format(err=1.0, bad=0, ocm=-5))
    assert residue.main(["report", str(tmp_path), str(tmp_path / "out.rst"), "command"]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_record_cli_writes_and_fails_on_a_failed_sample(tmp_path):
    stage_sample(tmp_path, "ss_bcs_hot_sample_1", STAGE_FIGURES.format(err=1.5, bad=0, ocm=-25))
    out = tmp_path / "out.rst"
    assert residue.main(["report", str(tmp_path), str(out), "command"]) == 1
    assert "0 of 1 samples pass." in out.read_text()


# ---- 20 MS/s: the same phases in a 50 ns period ----

def test_half_rate_timing_keeps_edges_and_gaps():
    full, half = sequence.timing(sequence.PERIOD_NS), sequence.timing(sequence.HALF_RATE_PERIOD_NS)
    assert (full.p1e_fall, full.p1_fall, full.p2_rise) == (11.6, 11.9, 12.5)
    assert half.p1_fall == pytest.approx(24.4)
    assert half.p2_rise - half.p1_fall == pytest.approx(full.p2_rise - full.p1_fall)
    assert half.p2_rise + half.p2_high == pytest.approx(49.4)
    assert sequence.instants(sequence.STAGE, 50.0)[-1].end == pytest.approx(24 * 50.0)


def test_half_rate_stage_judged_at_its_own_instants():
    table = ideal_table(sequence.STAGE, period_ns=50.0)
    figures = residue.stage_figures(table, 50.0)
    assert figures["res_err_mv"] < 0.01
    assert figures["bad_codes"] == 0


def test_half_rate_table_judged_at_full_rate_fails():
    # the copy holds a residue only in p2, and at 25 ns half the judging instants fall in p1
    table = ideal_table(sequence.STAGE, period_ns=50.0)
    edges = sequence.timing(50.0)
    for span in sequence.instants(sequence.STAGE, 50.0):
        in_p1 = (table["time"] >= span.start * 1e-9) & (table["time"] < (span.start + edges.p2_rise) * 1e-9)
        for plate in ("bf", "ba", "bb"):
            for side in "pn":
                table[f"v(xnext.xmdac.{plate}{side})"][in_p1] = 0.6
    assert residue.stage_figures(table, 50.0)["res_err_mv"] < 0.01
    figures = residue.stage_figures(table)
    assert figures["res_err_mv"] > 100 or figures["bad_codes"] > 0


def test_half_rate_error_found():
    k = judged_index(sequence.STAGE, 6)
    table = ideal_table(sequence.STAGE, errors={k: 3e-3}, period_ns=50.0)
    assert residue.stage_figures(table, 50.0)["res_err_mv"] == pytest.approx(3.0, abs=0.01)


def test_half_rate_power_over_its_own_window():
    table = ideal_table(sequence.STAGE, period_ns=50.0)
    assert residue.stage_figures(table, 50.0)["power_mw"] == pytest.approx(1.2 + 0.0085 - 0.0035, rel=1e-3)


def test_parametric_sources_match_both_periods():
    text = sequence.spice_sources(sequence.STAGE, "test", parametric=True)
    assert ".param tper={25n*(1+half)}" in text
    assert ".param tstop={24*tper}" in text
    assert "{0.5*tper-1*tgap} {0*vdd}" in text


def test_half_rate_residue_command(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stage.dat", ideal_table(sequence.STAGE, period_ns=50.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["stage_half"]) == 0
    assert "res_err_mv = " in capsys.readouterr().out
    assert residue.main(["stage_third"]) == 2


# ---- non-overlap gap given by the run ----

def test_gap_moves_the_falling_edges_only():
    wide, narrow = sequence.timing(25.0), sequence.timing(25.0, 0.2)
    assert narrow.p2_rise == wide.p2_rise
    assert narrow.p1_fall - wide.p1_fall == pytest.approx(0.4)
    assert narrow.p1_fall - narrow.p1e_fall == pytest.approx(sequence.EARLY_NS)
    assert sequence.instants(sequence.STAGE, 25.0, 0.2)[-1].end == pytest.approx(24 * 25.0)


@pytest.mark.parametrize("text, expected", [("0.3n", 0.3), ("300p", 0.3), ("0n", 0.0), ("0.45", 0.45)])
def test_run_gap_read(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_TGAP", text)
    assert residue.run_gap_ns() == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "abc", "7n", "-0.1n"])
def test_run_gap_garbled_or_missing_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TGAP", text)
    with pytest.raises(MeasureError):
        residue.run_gap_ns()


def test_gap_run_judged_at_its_own_instants(tmp_path, monkeypatch, capsys):
    k = judged_index(sequence.STAGE, 2)
    write(tmp_path / "stage.dat", ideal_table(sequence.STAGE, errors={k: 2e-3}, gap_ns=0.1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TGAP", "0.1n")
    assert residue.main(["stage_gap"]) == 0
    assert "res_err_mv = 2" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_TGAP")
    assert residue.main(["stage_gap"]) == 1
