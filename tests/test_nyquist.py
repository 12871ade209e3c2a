import numpy as np
import pytest

from benches import nyquist, sequence
from benches.table import MeasureError

PLATES = ("bf", "ba", "bb")
COLUMNS = ["v(vinp_src)", "v(vinn_src)", "v(vrefp)", "v(vrefn)", "v(dh)", "v(dl)", "v(vsup)",
           "v(xnext.sump)", "v(xnext.sumn)"] + [f"v(xnext.xmdac.{plate}{side})"
                                                 for side in "pn" for plate in PLATES]
CYCLES = sequence.NYQUIST
SINE = sequence.NYQUIST_SINE


def sine_table(delay_ps=0.0, gain=1.0, sign=1.0, shift_ns=0.0, errors=None, decisions=""):
    """A stage that samples the sine delay_ps after p1e falls, with optional faults."""
    errors = errors or {}
    spans = sequence.instants(CYCLES)
    time = np.arange(0.0, spans[-1].end + 0.01, 0.05)
    vin = np.array([SINE.value(t) for t in time])
    table = {name: np.zeros_like(time) for name in COLUMNS}
    table["time"] = time * 1e-9
    table["v(vinp_src)"] = 0.6 + vin / 2
    table["v(vinn_src)"] = 0.6 - vin / 2
    table["v(vrefp)"][:] = 0.85
    table["v(vrefn)"][:] = 0.35
    table["v(vsup)"][:] = 1.2
    table["v(xnext.sump)"][:] = 0.4
    table["v(xnext.sumn)"][:] = 0.4
    for k, span in enumerate(spans):
        inside = (time >= span.start) & (time < span.end)
        sampled = SINE.value(span.sample + 1e-3 * delay_ps + shift_ns)
        high, low = sampled > 0.125, sampled > -0.125
        code = 1 if high else (-1 if not low else 0)
        value = sign * (2 * gain * sampled - code * 0.5) + errors.get(k, 0.0)
        if decisions == "swapped":
            high, low = low, high
        elif decisions == "inverted":
            high, low = not high, not low
        table["v(dh)"][inside] = 1.2 if high else 0.0
        table["v(dl)"][inside] = 1.2 if low else 0.0
        for plate in PLATES:
            table[f"v(xnext.xmdac.{plate}p)"][inside] = 0.6 + value / 2
            table[f"v(xnext.xmdac.{plate}n)"][inside] = 0.6 - value / 2
    return table


def write(path, table):
    names = ["time"] + COLUMNS
    np.savetxt(path, np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")


def judged(n):
    return [k for k, cycle in enumerate(CYCLES) if cycle.role][n]


def test_schedule_visits_sixteen_phases_and_every_code():
    values = [cycle.vin for cycle in CYCLES if cycle.role]
    assert len(values) == 16 and len({round(v, 6) for v in values}) == 16
    assert max(values) == pytest.approx(0.4435, abs=1e-3)
    assert min(values) == pytest.approx(-0.4435, abs=1e-3)
    codes = {1 if v > 0.125 else (-1 if v < -0.125 else 0) for v in values}
    assert codes == {-1, 0, 1}


@pytest.mark.parametrize("delay_ps", [150.0, -550.0, 0.0])
def test_known_delay_recovered(delay_ps):
    figures = nyquist.nyquist_figures(sine_table(delay_ps=delay_ps))
    assert figures["delay_ps"] == pytest.approx(delay_ps, abs=0.5)
    assert figures["res_err_mv"] < 0.05
    assert figures["bad_codes"] == 0


def test_gain_error_stays_visible():
    # 0.5 % of 2 Vin at the largest sample, 0.4435 V, is 4.4 mV, and a delay cannot take it up
    figures = nyquist.nyquist_figures(sine_table(delay_ps=100.0, gain=1.005))
    assert figures["delay_ps"] == pytest.approx(100.0, abs=3.0)
    assert figures["res_err_mv"] == pytest.approx(4.43, abs=0.1)


def test_largest_error_whatever_its_place():
    # the two peak samples, where the input stands still and the fit cannot take the error up
    low, high = judged(4), judged(12)
    a = nyquist.nyquist_figures(sine_table(errors={low: 3e-3, high: -1e-3}))
    b = nyquist.nyquist_figures(sine_table(errors={low: 1e-3, high: -3e-3}))
    assert a["res_err_mv"] == pytest.approx(3.0, abs=0.05)
    assert b["res_err_mv"] == pytest.approx(3.0, abs=0.05)


def test_delay_out_of_range_fails():
    with pytest.raises(MeasureError, match="outside"):
        nyquist.nyquist_figures(sine_table(delay_ps=800.0))
    with pytest.raises(MeasureError, match="outside"):
        nyquist.nyquist_figures(sine_table(delay_ps=-1200.0))


def test_wrong_edge_fails():
    # residue follows the input at p1e rising, 11.55 ns early
    with pytest.raises(MeasureError, match="outside"):
        nyquist.nyquist_figures(sine_table(shift_ns=-sequence.P1E_FALL_NS + sequence.EDGE_NS / 2))
    # residue follows the conversion before
    with pytest.raises(MeasureError, match="outside"):
        nyquist.nyquist_figures(sine_table(shift_ns=-sequence.PERIOD_NS))


def test_swapped_residue_sign_caught():
    with pytest.raises(MeasureError, match="outside"):
        nyquist.nyquist_figures(sine_table(sign=-1.0))


def test_swapped_comparators_are_bad_codes():
    # only the two samples inside +/-125 mV read differently with dh and dl exchanged
    assert nyquist.nyquist_figures(sine_table(decisions="swapped"))["bad_codes"] == 2
    # inverted outputs give codes that the residues do not follow, so no delay fits
    with pytest.raises(MeasureError, match="outside"):
        nyquist.nyquist_figures(sine_table(decisions="inverted"))


def test_cli(tmp_path, capsys, monkeypatch):
    write(tmp_path / "nyquist.dat", sine_table(delay_ps=120.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nyquist.main([]) == 0
    out = capsys.readouterr().out
    assert "bad_codes = 0" in out and "delay_ps = 120" in out


def test_cli_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nyquist.main([]) == 1


def test_cli_garbled_table(tmp_path, monkeypatch):
    write(tmp_path / "nyquist.dat", sine_table())
    lines = (tmp_path / "nyquist.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "nyquist.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nyquist.main([]) == 1


def test_cli_missing_column(tmp_path, monkeypatch):
    table = sine_table()
    del table["v(vinn_src)"]
    names = ["time"] + [name for name in COLUMNS if name in table]
    np.savetxt(tmp_path / "nyquist.dat", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nyquist.main([]) == 1


def test_cli_run_cut_short(tmp_path, monkeypatch):
    table = sine_table()
    keep = table["time"] < 400e-9
    write(tmp_path / "nyquist.dat", {name: values[keep] for name, values in table.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nyquist.main([]) == 1


def make_run(out, corner, text):
    folder = out / "spec" / "nyquist" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_report_lists_every_run_and_fails_on_a_miss(tmp_path):
    out = tmp_path / "locked"
    make_run(out, "tt", "res_err_mv = 1.5\nbad_codes = 0\ndelay_ps = 42\n")
    make_run(out, "ss_cold", "res_err_mv = 4.2\nbad_codes = 0\ndelay_ps = 60\n")
    doc = tmp_path / "nyquist.rst"
    assert nyquist.main(["report", str(doc), "commit 0123abc", f"{out}=tt,ss_cold"]) == 1
    text = " ".join(doc.read_text().split())
    assert "1 of 2 runs meet both rows" in text
    assert "4.20" in text and "1.50" in text and "commit 0123abc" in text


def test_report_passes_when_every_run_meets_the_rows(tmp_path):
    out = tmp_path / "locked"
    make_run(out, "tt", "res_err_mv = 1.5\nbad_codes = 0\ndelay_ps = 42\n")
    make_run(out, "ff_cold", "res_err_mv = 2.5\nbad_codes = 0\ndelay_ps = 30\n")
    assert nyquist.main(["report", str(tmp_path / "nyquist.rst"), "commit 0123abc", f"{out}=tt,ff_cold"]) == 0


@pytest.mark.parametrize("text", ["res_err_mv = 1.5\nbad_codes = 1\ndelay_ps = 42\n",
                                  "nyquist: fitted delay 900 ps lies outside -200 to 500 ps\n",
                                  "res_err_mv = 1.5\nbad_codes = zero\ndelay_ps = 42\n"])
def test_report_fails_on_bad_codes_or_no_figures(tmp_path, text):
    out = tmp_path / "crossings"
    make_run(out, "ff_hot_low", text)
    doc = tmp_path / "nyquist.rst"
    assert nyquist.main(["report", str(doc), "commit 0123abc", f"{out}=ff_hot_low"]) == 1
    assert "0 of 1 runs" in doc.read_text()


def test_report_missing_run_fails(tmp_path):
    out = tmp_path / "locked"
    make_run(out, "tt", "res_err_mv = 1.5\nbad_codes = 0\ndelay_ps = 42\n")
    doc = tmp_path / "nyquist.rst"
    assert nyquist.main(["report", str(doc), "commit 0123abc", f"{out}=tt,ss_hot"]) == 1
    assert "no run folder" in doc.read_text()


def test_report_usage(tmp_path):
    assert nyquist.main(["report", str(tmp_path / "nyquist.rst"), "commit 0123abc"]) == 2
    assert nyquist.main(["report", str(tmp_path / "nyquist.rst"), "commit 0123abc", "build/nyquist/locked"]) == 2
