import math

import numpy as np
import pytest

from benches import noise

BOLTZMANN = 1.380649e-23
KELVIN_105C = 378.15


def rc_density(resistance, capacitance, frequency):
    """Voltage noise density on C behind a resistor R at 105 C."""
    white = 4 * BOLTZMANN * KELVIN_105C * resistance
    return np.sqrt(white / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2))


def write(path, frequency, density):
    with open(path, "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f, value in zip(frequency, density):
            handle.write(f" {f:.8e} {value:.8e}\n")


def run(tmp_path, capsys, amplifier, sampled):
    write(tmp_path / "noise_p2.dat", *amplifier)
    write(tmp_path / "noise_p1.dat", *sampled)
    code = noise.main(["--amplifier", str(tmp_path / "noise_p2.dat"),
                       "--sampled", str(tmp_path / "noise_p1.dat")])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures


def test_sampled_ktc_of_500ff_per_side(tmp_path, capsys):
    # two sides of 500 fF, each behind 1 kohm: 2 kT/C differential, 144.5 uV at 105 C
    frequency = np.logspace(3, 13, 401)
    side = rc_density(1e3, 500e-15, frequency)
    quiet = np.full_like(frequency, 1e-15)
    code, figures = run(tmp_path, capsys, (frequency, quiet), (frequency, math.sqrt(2) * side))
    expected = math.sqrt(2 * BOLTZMANN * KELVIN_105C / 500e-15) * 1e6
    assert code == 0
    assert expected == pytest.approx(144.5, abs=0.1)
    assert figures["vin_uv"] == pytest.approx(expected, rel=0.01)


def test_amplifier_noise_divided_by_stage_gain(tmp_path, capsys):
    # flat 100 nV/rtHz from 10 kHz to 1 GHz at the output: 3162 uV rms, 1581 uV at the input
    frequency = np.logspace(4, 9, 201)
    flat = np.full_like(frequency, 100e-9 * math.sqrt(1e9 / (1e9 - 1e4)))
    quiet = np.full_like(frequency, 1e-15)
    code, figures = run(tmp_path, capsys, (frequency, flat), (frequency, quiet))
    assert code == 0
    assert figures["amplifier_uv"] == pytest.approx(1581.1, rel=0.01)
    assert figures["vin_uv"] == pytest.approx(1581.1, rel=0.01)


def test_parts_add_in_power(tmp_path, capsys):
    frequency = np.logspace(4, 9, 201)
    flat = np.full_like(frequency, 60e-9 * math.sqrt(1e9 / (1e9 - 1e4)))
    sampled = np.full_like(frequency, 40e-9 * math.sqrt(1e9 / (1e9 - 1e4)))
    code, figures = run(tmp_path, capsys, (frequency, flat), (frequency, sampled))
    assert code == 0
    assert figures["amplifier_uv"] == pytest.approx(948.7, rel=0.01)
    assert figures["sampled_uv"] == pytest.approx(1264.9, rel=0.01)
    assert figures["vin_uv"] == pytest.approx(math.hypot(948.7, 1264.9), rel=0.01)


def test_missing_file_fails(tmp_path, capsys):
    frequency = np.logspace(4, 9, 11)
    write(tmp_path / "noise_p2.dat", frequency, np.ones_like(frequency))
    code = noise.main(["--amplifier", str(tmp_path / "noise_p2.dat"),
                       "--sampled", str(tmp_path / "absent.dat")])
    assert code != 0
    assert "vin_uv" not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n 1e4 1e-8\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e5 garbled\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e5 nan\n",
    " frequency onoise_spectrum\n 1e5 1e-8\n 1e4 1e-8\n",
    " frequency t t\n 1e4 1e-8 0\n 1e5 1e-8 0\n",
    " frequency onoise_spectrum\n 1e4 1e-8\n 1e5 -1e-8\n",
])
def test_garbled_input_fails(tmp_path, capsys, text):
    frequency = np.logspace(4, 9, 11)
    write(tmp_path / "noise_p2.dat", frequency, np.ones_like(frequency) * 1e-8)
    (tmp_path / "noise_p1.dat").write_text(text)
    code = noise.main(["--amplifier", str(tmp_path / "noise_p2.dat"),
                       "--sampled", str(tmp_path / "noise_p1.dat")])
    assert code != 0
    assert "vin_uv" not in capsys.readouterr().out
