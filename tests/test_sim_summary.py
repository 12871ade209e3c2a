import pytest

from benches.sim_summary import SummaryError, figures, report

LOG = """stage tt temp=27.0 vdd=1.2: res_err_mv=1.6241, bad_codes=0, power_mw=1.9268
row power, met on the schematic: 1.92677 mW (at most 4) at tt temp=27.0 vdd=1.2
Not a sign-off. Schematic of bias, ladder, comp, logic, tmux and 5 more; runs in build/sim/run/spec
"""


def run_folder(tmp_path):
    out = tmp_path / "run"
    (out / "netlists" / "kit").mkdir(parents=True)
    (out / "netlists" / "core.spice").write_text("* core, extracted by Magic\n.subckt core a b\n.ends\n")
    (out / "netlists" / "bias.schematic.spice").write_text("* bias\n.subckt bias a b\n.ends\n")
    (out / "netlists" / "sg13g2_inv_1.schematic.spice").write_text("* sg13g2_inv_1\n")
    (out / "netlists" / "kit" / "sg13g2_inv_1.spice").write_text("* kit\n")
    deck = out / "spec" / "stage" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("* run\n.subckt cromdac a\n.ends\n.subckt nextstage a\n.ends\n")
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    (schematics / "core.spice").write_text(".subckt core a\nxota a ota\n.ends\n.subckt ota a\n.ends\n"
                                            ".subckt mdac a\n.ends\n")
    return out, schematics


def test_figures_and_sources(tmp_path):
    out, schematics = run_folder(tmp_path)
    text = report(LOG, out, 291, schematics).splitlines()
    assert text[0] == "stage tt temp=27.0 vdd=1.2: one run, 4 min 51 s"
    assert "  res_err_mv = 1.6241" in text and "  power_mw = 1.9268" in text
    assert "from the drawn layout's extraction: core (ota, mdac)" in text
    assert "from their schematics, with estimated wire loads: bias" in text
    assert "kit standard cells: 1 (sg13g2_inv_1)" in text
    assert "defined in the deck and its includes: cromdac, nextstage" in text


def test_log_without_figures_fails():
    with pytest.raises(SummaryError):
        figures("Not a sign-off.\nrow power, met on the schematic: 1.9 mW\n")


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(SummaryError):
        report(LOG, tmp_path / "absent", 10)


def test_unknown_netlist_fails(tmp_path):
    out, schematics = run_folder(tmp_path)
    (out / "netlists" / "comp.spice").write_text("* comp\n")
    with pytest.raises(SummaryError, match="comp.spice"):
        report(LOG, out, 10, schematics)
