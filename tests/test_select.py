import numpy as np
import pytest

from benches import select

VDD = 1.2
PERIOD = 25e-9
STEP = 0.05e-9

# comparator outputs (hp, hn, lp, ln) for each code
OUTPUTS = {1: (1, 0, 1, 0), 0: (0, 1, 1, 0), -1: (0, 1, 0, 1), None: (0.5, 0.5, 0.5, 0.5)}

# drive lines (ap, an, bp, bn) for each selected code, complements follow
DRIVES = {1: (1, 0, 1, 0), 0: (1, 0, 0, 1), -1: (0, 1, 0, 1), None: (0, 0, 0, 0)}


def build(cycles):
    """cycles: dicts with compare, shown, and optional force (fen, fup, fdn) and glitch."""
    time = np.arange(0, len(cycles) * PERIOD + 5e-9, STEP)
    phase = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), len(cycles) - 1)
    table = {name: np.zeros_like(time) for name in select.COLUMNS}
    table["time"] = time
    table["ph1"] = VDD * (phase < 11.9e-9)
    p2 = (phase > 12.5e-9) & (phase < 24.4e-9) & (time < len(cycles) * PERIOD)
    table["ph2"] = VDD * p2
    decided = (phase > 11.8e-9) & (time < len(cycles) * PERIOD)
    for k, cycle in enumerate(cycles):
        here = index == k
        for name, level in zip(("hp", "hn", "lp", "ln"), OUTPUTS[cycle["compare"]]):
            table[name][here & decided] = VDD * level
        for name, level in zip(("fen", "fup", "fdn"), cycle.get("force", (0, 0, 0))):
            table[name][here] = VDD * level
        for name, level in zip(("ap", "an", "bp", "bn"), DRIVES[cycle["shown"]]):
            table[name][here & p2] = VDD * level
    for name in ("ap", "an", "bp", "bn"):
        table[name + "_n"] = VDD - table[name]
    # a glitch raises one line alone, its complement untouched
    for k, cycle in enumerate(cycles):
        for name, (start, end) in cycle.get("glitch", {}).items():
            moment = (index == k) & (phase > start) & (phase < end)
            table[name][moment] = VDD
    return table


def write(path, table):
    lines = [" " + " ".join(select.COLUMNS)]
    for row in zip(*(table[name] for name in select.COLUMNS)):
        lines.append(" " + " ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


CLEAN = [
    dict(compare=1, shown=1),
    dict(compare=0, shown=0),
    dict(compare=-1, shown=-1),
    dict(compare=None, shown=None),
    dict(compare=-1, shown=1, force=(1, 1, 0)),
    dict(compare=1, shown=0, force=(1, 1, 1)),
    dict(compare=1, shown=-1, force=(1, 0, 1)),
]


def test_clean_run():
    assert select.judge(build(CLEAN)) == (0, 0, 0)


def test_overlaps_are_counted_once_each():
    cycles = [dict(c) for c in CLEAN]
    # positive half a: an high while ap holds
    cycles[0]["glitch"] = {"an": (15e-9, 15.5e-9)}
    # negative half b: bp high twice while bn holds
    cycles[1]["glitch"] = {"bp": (14e-9, 14.5e-9)}
    cycles[2]["glitch"] = {"bp": (20e-9, 21e-9)}
    assert select.judge(build(cycles))[0] == 3


@pytest.mark.parametrize("order", [(1, None), (None, 1)])
def test_missing_selection(order):
    cycles = [dict(compare=1, shown=order[0]), dict(compare=1, shown=order[1]), dict(compare=0, shown=0)]
    assert select.judge(build(cycles)) == (0, 1, 0)


def test_no_decision_needs_no_selection():
    assert select.judge(build([dict(compare=None, shown=None)] * 3)) == (0, 0, 0)


def test_selection_without_decision_is_wrong():
    cycles = [dict(compare=None, shown=0), dict(compare=1, shown=1)]
    assert select.judge(build(cycles)) == (0, 0, 1)


@pytest.mark.parametrize("compare, shown", [(1, -1), (-1, 1), (0, 1)])
def test_wrong_code(compare, shown):
    cycles = [dict(compare=compare, shown=shown), dict(compare=1, shown=1)]
    assert select.judge(build(cycles)) == (0, 0, 1)


def test_force_follows_p1_not_p2():
    cycles = [dict(compare=-1, shown=1, force=(1, 1, 0)), dict(compare=1, shown=1)]
    table = build(cycles)
    # fup falls and fdn rises inside the first p2 phase
    inside = (table["time"] > 16e-9) & (table["time"] < PERIOD)
    table["fup"][inside] = 0
    table["fdn"][inside] = VDD
    assert select.judge(table) == (0, 0, 0)


def test_swapped_complement_is_not_a_selection():
    table = build([dict(compare=1, shown=1), dict(compare=1, shown=1)])
    table["ap"], table["ap_n"] = table["ap_n"].copy(), table["ap"].copy()
    assert select.judge(table) == (0, 2, 0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "select.dat", build(CLEAN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert select.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"overlap": "0", "missing": "0", "wrong": "0"}


def test_main_fails_without_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert select.main() != 0
    assert "overlap" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["header", "text", "short_row", "no_phase"])
def test_main_fails_on_garbled_table(tmp_path, monkeypatch, capsys, damage):
    table = build(CLEAN)
    if damage == "no_phase":
        table["ph2"][:] = 0
    write(tmp_path / "select.dat", table)
    path = tmp_path / "select.dat"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("ap_n", "apn")
    elif damage == "text":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "short_row":
        lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert select.main() != 0
    assert "overlap" not in capsys.readouterr().out
