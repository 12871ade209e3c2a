import math
from pathlib import Path

import numpy as np
import pytest

from benches import adc
from benches.table import MeasureError
from tester import spectrum

CASES = Path(__file__).resolve().parent / "cases"


def ideal_codes(record):
    """An ideal 8-bit quantiser over the converter's span of 2 Vref."""
    step = 2 * adc.FULL_SCALE / adc.CODES
    return np.clip(np.floor(record / step) + adc.CODES // 2, 0, adc.CODES - 1).astype(int)


def sndr(codes, cycles):
    return spectrum.analyse(codes, cycles).sndr_db


@pytest.fixture(scope="module")
def sine():
    return adc.sine()


def test_sine_is_coherent_at_minus_one_dbfs(sine):
    record, cycles = sine
    assert len(record) == 4096
    assert spectrum.is_prime(cycles)
    assert math.gcd(cycles, len(record)) == 1

    # no prime lies nearer to 19.9 MHz
    target = adc.FREQUENCY / adc.RATE * len(record)
    distance = abs(cycles - target)
    nearer = [number for number in range(math.floor(target - distance), math.ceil(target + distance) + 1)
              if abs(number - target) < distance and spectrum.is_prime(number)]
    assert nearer == []

    for peak in (record.max(), -record.min()):
        assert 20 * math.log10(peak / adc.FULL_SCALE) == pytest.approx(-1.0, abs=0.01)
    rms = math.sqrt(np.mean(record ** 2))
    assert 20 * math.log10(rms * math.sqrt(2) / adc.FULL_SCALE) == pytest.approx(-1.0, abs=0.001)


def write_codes(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_codes_in_sample_order(tmp_path):
    path = write_codes(tmp_path / "codes.txt", ["1 200", "0 0", "3 255", "2 17"])
    assert list(adc.read_codes(path, 4)) == [0, 200, 17, 255]


@pytest.mark.parametrize("lines", [
    ["0 10", "1 11", "3 13"],
    ["0 10", "1 11", "2 12", "1 11", "3 13"],
    ["0 10", "1 256", "2 12", "3 13"],
    ["0 10", "1 -1", "2 12", "3 13"],
    ["0 10", "1 eleven", "2 12", "3 13"],
    ["0 10", "1", "2 12", "3 13"],
    ["0 10", "1 11 0", "2 12", "3 13"],
    ["0 10", "1 11.5", "2 12", "3 13"],
], ids=["missing", "duplicate", "above", "below", "text", "short", "long", "fraction"])
def test_bad_codes_fail(tmp_path, lines):
    with pytest.raises(MeasureError):
        adc.read_codes(write_codes(tmp_path / "codes.txt", lines), 4)


def test_ideal_quantiser_reference(sine):
    record, cycles = sine
    assert sndr(ideal_codes(record), cycles) == pytest.approx(48.7, abs=0.3)


def test_nominal_converter_is_near_ideal(tmp_path, sine):
    record, cycles = sine
    nominal = CASES / "stage_nominal.txt"
    codes = adc.convert(tmp_path, record, nominal, nominal)
    assert abs(sndr(codes, cycles) - sndr(ideal_codes(record), cycles)) < 1.0


def test_one_cf_unit_short_fails_sndr(tmp_path, sine):
    record, cycles = sine
    nominal = CASES / "stage_nominal.txt"
    fault = tmp_path / "fault.txt"
    text = nominal.read_text()
    assert "cf_p_units 4\n" in text
    fault.write_text(text.replace("cf_p_units 4\n", "cf_p_units 3\n"))
    assert sndr(adc.convert(tmp_path, record, fault, nominal), cycles) < 47.0


def test_run_parameters_give_the_bench_figure(tmp_path, sine):
    # The adc run that made tests/cases/adc_tt.txt printed sndr_db = 48.5916. Seeds are fixed,
    # so the same record gives the same codes.
    record, cycles = sine
    codes = adc.convert(tmp_path, record, CASES / "adc_tt.txt", CASES / "adc_tt.txt")
    assert sndr(codes, cycles) == pytest.approx(48.5916, abs=0.01)


def test_missing_stage_file_raises(tmp_path, sine):
    with pytest.raises(OSError):
        adc.convert(tmp_path, sine[0], tmp_path / "absent.txt", tmp_path / "absent.txt")


def test_unknown_parameter_raises(tmp_path, sine):
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("a0 3000\nslew 1e9\n")
    with pytest.raises(MeasureError):
        adc.convert(tmp_path, sine[0], wrong, wrong)
    assert "unknown parameter slew" in (tmp_path / "cromdac_adc_tb.log").read_text()
