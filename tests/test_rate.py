import numpy as np
import pytest

from benches import rate, sequence
from benches.table import MeasureError

COLUMNS = ["i(vsup)", "i(vrp)", "i(vrn)", "i(vcms)", "v(vsup)", "v(vrp_src)", "v(vrn_src)",
           "v(vcm_src)", "i(v.xnext.vladder)", "i(v.xnext.vcmsense)", "v(half)"]


def table(period_ns, supply_ma, half_high, burst_ma=0.0):
    """A run drawing supply_ma from 1.2 V, plus burst_ma in the first 2 ns of every p2."""
    end = sequence.instants(sequence.RATE, period_ns)[-1].end
    time = np.arange(0.0, end + 0.01, 0.01) * 1e-9
    data = {name: np.zeros_like(time) for name in COLUMNS}
    data["time"] = time
    data["v(vsup)"][:] = 1.2
    data["v(vrp_src)"][:] = 0.85
    data["v(vrn_src)"][:] = 0.35
    data["v(vcm_src)"][:] = 0.6
    data["v(half)"][:] = 1.2 if half_high else 0.0
    data["i(vsup)"][:] = -supply_ma * 1e-3
    rise = sequence.timing(period_ns).p2_rise
    for span in sequence.instants(sequence.RATE, period_ns):
        burst = (time >= (span.start + rise) * 1e-9) & (time < (span.start + rise + 2.0) * 1e-9)
        data["i(vsup)"][burst] -= burst_ma * 1e-3
    return data


def tables(full_ma, half_ma, burst_ma=0.0):
    return {"full": table(25.0, full_ma, False, burst_ma), "half": table(50.0, half_ma, True, burst_ma)}


def test_static_power_ratio():
    figures = rate.rate_figures(tables(2.0, 1.1))
    assert figures["full_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["half_mw"] == pytest.approx(1.32, rel=1e-3)
    assert figures["half_pct"] == pytest.approx(55.0, rel=1e-3)


def test_switching_charge_halves_with_the_rate():
    # 1 mA for 2 ns every period: 0.096 mW at 25 ns, 0.048 mW at 50 ns
    figures = rate.rate_figures(tables(1.0, 1.0, burst_ma=1.0))
    assert figures["full_mw"] == pytest.approx(1.2 + 0.096, rel=2e-3)
    assert figures["half_mw"] == pytest.approx(1.2 + 0.048, rel=2e-3)


def test_ratio_is_half_over_full_not_the_inverse():
    assert rate.rate_figures(tables(1.0, 2.0))["half_pct"] == pytest.approx(200.0, rel=1e-3)


def test_swapped_runs_fail():
    swapped = {"full": table(50.0, 1.1, True), "half": table(25.0, 2.0, False)}
    with pytest.raises(MeasureError):
        rate.rate_figures(swapped)


def test_short_run_fails():
    data = tables(2.0, 1.1)
    keep = data["half"]["time"] < 200e-9
    data["half"] = {name: values[keep] for name, values in data["half"].items()}
    with pytest.raises(MeasureError):
        rate.rate_figures(data)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rate.main([]) == 1


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    for name, (path, _, _) in rate.RUNS.items():
        data = tables(2.0, 1.1)[name]
        names = ["time"] + COLUMNS
        np.savetxt(tmp_path / path, np.column_stack([data[n] for n in names]),
                   header=" ".join(names), comments="", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rate.main([]) == 0
    assert "half_pct = 55" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, monkeypatch):
    for _, (path, _, _) in rate.RUNS.items():
        (tmp_path / path).write_text("time i(vsup)\n0 1\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rate.main([]) == 1
