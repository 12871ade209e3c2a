from pathlib import Path

import numpy as np
import pytest

from benches import wake
from benches.table import MeasureError

CASES = Path(__file__).parent / "cases"

COLUMNS = ["v(pd)", "v(voutp)", "v(voutn)", "v(vcm)", "v(xdut.cmc)", "v(xdut.xbias.nr)",
           "i(vsup)", "i(vrp)", "i(vrn)", "i(vcms)", "i(v.xnext.vladder)", "i(v.xnext.vcmsense)"]

FALL_NS = 155.0
END_NS = FALL_NS + 1300.0
NR_V = 0.27
LADDER_A = 50e-6


def table(end_ns=END_NS, fall_ns=FALL_NS, bias_tau_ns=40.0, ocm_tau_ns=60.0, ocm_final=-0.008,
          ocm_start=0.6, supply_a=2e-6):
    """A stage in power-down until fall_ns, whose bias and common mode then settle exponentially."""
    time = np.arange(0.0, end_ns + 0.05, 0.1) * 1e-9
    t = time * 1e9
    on = t >= fall_ns
    awake = np.where(on, t - fall_ns, 0.0)
    out = {name: np.zeros_like(time) for name in COLUMNS}
    out["time"] = time
    out["v(pd)"] = np.where(t < fall_ns, 1.2, 0.0)
    out["v(vcm)"][:] = 0.6
    out["v(xdut.xbias.nr)"] = np.where(on, NR_V * (1 - np.exp(-awake / bias_tau_ns)), 0.0)
    common = 0.6 + ocm_final + np.where(on, (ocm_start - ocm_final) * np.exp(-awake / ocm_tau_ns),
                                        ocm_start - ocm_final)
    out["v(voutp)"] = common + 0.24
    out["v(voutn)"] = common - 0.24
    # the stage draws supply_a in power-down and 1.5 mA awake, and the copy's ladder 50 uA
    out["i(vsup)"] = -np.where(on, 1.5e-3, supply_a)
    out["i(v.xnext.vladder)"][:] = LADDER_A
    out["i(vrp)"][:] = -LADDER_A
    out["i(vrn)"][:] = LADDER_A
    out["i(v.xnext.vcmsense)"][:] = 3e-6
    out["i(vcms)"][:] = -3e-6
    return out


def write(path, data):
    names = ["time"] + COLUMNS
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")


def band_entry(tau_ns, start, band):
    return tau_ns * np.log(abs(start) / band)


def averaged_band_entry(tau_ns, band):
    """Band entry of 1 - exp(-t/tau) averaged over a period centred on t."""
    x = wake.PERIOD_NS / 2 / tau_ns
    return band_entry(tau_ns, np.sinh(x) / x, band)


def next_judge(after_ns):
    k = np.ceil((after_ns - wake.JUDGE_NS) / wake.PERIOD_NS)
    return k * wake.PERIOD_NS + wake.JUDGE_NS


# power-down current

def test_known_current_with_copy_taken_out():
    figures = wake.pd_figures(table(supply_a=2e-6))
    assert figures["idd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vrefp_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vcm_ua"] == pytest.approx(0.0, abs=1e-6)


def test_reference_currents_add_whatever_their_direction():
    data = table(supply_a=2e-6)
    data["i(vrp)"] -= 0.5e-6      # 0.5 uA drawn from vrefp
    data["i(vrn)"] -= 0.25e-6     # 0.25 uA pushed into vrefn
    data["i(vcms)"] += 0.5e-6     # 0.5 uA pushed into vcm
    figures = wake.pd_figures(data)
    assert figures["vrefp_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["vrefn_ua"] == pytest.approx(0.25, rel=1e-3)
    assert figures["vcm_ua"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(3.25, rel=1e-3)


def test_supply_current_counts_by_magnitude():
    assert wake.pd_figures(table(supply_a=-2e-6))["idd_ua"] == pytest.approx(2.0, rel=1e-3)


def test_window_is_late_power_down_only():
    data = table(supply_a=2e-6)
    t = data["time"] * 1e9
    # an early transient in the first two cycles and the awake stage are both left out
    data["i(vsup)"] = np.where(t < 50, -100e-6, data["i(vsup)"])
    assert wake.pd_figures(data)["idd_ua"] == pytest.approx(2.0, rel=1e-3)
    # a current in the last whole cycle before pd falls is in
    data["i(vsup)"] = np.where((t >= 125) & (t < 150), -4e-6, data["i(vsup)"])
    assert wake.pd_figures(data)["idd_ua"] == pytest.approx(3.0, rel=1e-3)


def test_pd_run_that_ends_with_pd_high():
    figures = wake.pd_figures(table(end_ns=FALL_NS, fall_ns=FALL_NS + 10))
    assert figures["idd_ua"] == pytest.approx(2.0, rel=1e-3)


def test_pd_run_that_ends_on_a_cycle_boundary():
    data = table(end_ns=1000.0, fall_ns=1010.0)
    data["time"][-1] -= 1e-18
    assert wake.pd_figures(data)["idd_ua"] == pytest.approx(2.0, rel=1e-3)


def test_power_down_too_short():
    with pytest.raises(MeasureError):
        wake.pd_figures(table(end_ns=60, fall_ns=70))


# wake-up time

def test_pd_fall_between_samples():
    # the step lies between the samples at 154.9 and 155.0 ns
    assert wake.pd_fall_ns(table()) == pytest.approx(FALL_NS - 0.05, abs=1e-6)


def test_known_wake_time_set_by_common_mode():
    data = table(bias_tau_ns=40.0, ocm_tau_ns=60.0)
    figures = wake.wake_figures(data)
    fall = wake.pd_fall_ns(data)
    bias = averaged_band_entry(40.0, wake.BIAS_BAND) + FALL_NS - fall
    ocm = next_judge(FALL_NS + band_entry(60.0, 0.6 + 0.008, wake.OCM_BAND_V)) - fall
    assert figures["bias_ns"] == pytest.approx(bias, abs=0.2)
    assert figures["ocm_ns"] == pytest.approx(ocm, abs=0.01)
    assert figures["time_ns"] == pytest.approx(ocm, abs=0.01)
    assert figures["ocm_mv"] == pytest.approx(-8.0, abs=0.01)


def test_known_wake_time_set_by_bias():
    figures = wake.wake_figures(table(bias_tau_ns=90.0, ocm_tau_ns=30.0))
    bias = averaged_band_entry(90.0, wake.BIAS_BAND)
    assert figures["ocm_ns"] < bias
    assert figures["time_ns"] == pytest.approx(bias + 0.05, abs=0.2)


def test_bias_ripple_at_the_clock_is_averaged_out():
    data = table(bias_tau_ns=40.0)
    clean = wake.wake_figures(data)["bias_ns"]
    phase = 2 * np.pi * data["time"] * 1e9 / wake.PERIOD_NS
    data["v(xdut.xbias.nr)"] = data["v(xdut.xbias.nr)"] * (1 + 0.03 * np.sin(phase))
    assert wake.wake_figures(data)["bias_ns"] == pytest.approx(clean, abs=0.5)


def test_bias_overshoot():
    data = table(bias_tau_ns=5.0)
    t = data["time"] * 1e9
    # a 5% bump that decays with 100 ns after the rise
    bump = np.where(t >= FALL_NS, 0.05 * NR_V * np.exp(-(t - FALL_NS) / 100.0), 0.0)
    data["v(xdut.xbias.nr)"] = data["v(xdut.xbias.nr)"] + bump
    figures = wake.wake_figures(data)
    x = wake.PERIOD_NS / 2 / 100.0
    assert figures["bias_ns"] == pytest.approx(100.0 * np.log(5.0 * np.sinh(x) / x) + 0.05, abs=0.3)


def test_common_mode_from_below():
    data = table(ocm_tau_ns=60.0, ocm_start=-0.3, ocm_final=0.004)
    figures = wake.wake_figures(data)
    ocm = next_judge(FALL_NS + band_entry(60.0, 0.304, wake.OCM_BAND_V)) - wake.pd_fall_ns(data)
    assert figures["ocm_ns"] == pytest.approx(ocm, abs=0.01)
    assert figures["ocm_mv"] == pytest.approx(4.0, abs=0.01)


def test_common_mode_that_never_settles():
    with pytest.raises(MeasureError, match="common mode"):
        wake.wake_figures(table(ocm_tau_ns=600.0))


def test_common_mode_settling_inside_the_final_window():
    # flat at the end, but only from 30 ns before the end
    data = table()
    t = data["time"] * 1e9
    late = t < END_NS - 30
    data["v(voutp)"] = np.where(late, data["v(voutp)"] + 0.02, data["v(voutp)"])
    data["v(voutn)"] = np.where(late, data["v(voutn)"] + 0.02, data["v(voutn)"])
    with pytest.raises(MeasureError):
        wake.wake_figures(data)


def test_bias_that_never_settles():
    with pytest.raises(MeasureError, match="bias"):
        wake.wake_figures(table(bias_tau_ns=500.0))


def test_bias_that_stays_off():
    data = table()
    data["v(xdut.xbias.nr)"][:] = 0.0
    with pytest.raises(MeasureError, match="bias off"):
        wake.wake_figures(data)


def test_pd_that_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        wake.wake_figures(table(fall_ns=END_NS + 10))


def test_pd_that_starts_low():
    data = table()
    data["v(pd)"][:] = 0.0
    with pytest.raises(MeasureError, match="not high"):
        wake.wake_figures(data)


# the command

def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wake.dat", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["time_ns"]) > 200
    assert wake.main(["pd"]) == 0


def test_command_unsettled_prints_nothing(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wake.dat", table(ocm_tau_ns=600.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["wake"]) == 1
    assert capsys.readouterr().out == ""


def test_command_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["pd"]) == 1


@pytest.mark.parametrize("case", ["wake_garbled.dat", "wake_no_pd.dat"])
def test_command_bad_table(tmp_path, monkeypatch, case):
    (tmp_path / "wake.dat").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["wake"]) == 1


def test_command_usage():
    assert wake.main([]) == 2
    assert wake.main(["stage"]) == 2
