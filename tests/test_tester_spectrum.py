import math

import numpy as np
import pytest

from tester.spectrum import SpectrumError, analyse, is_prime, pick_cycles

LENGTH = 4096
CYCLES = 101


def tone(amplitude=1.0, cycles=CYCLES, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def quantised(record, bits=8, full_scale=1.0):
    step = 2 * full_scale / 2 ** bits
    codes = np.clip(np.floor(record / step), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return (codes + 0.5) * step


# Ideal quantiser, -1 dBFS
#
# 6.02 N + 1.76 dB assumes an error uniform over one step and independent of the signal. For a
# sine of A steps the error power departs from q^2 / 12 by terms in J0(2 pi k A / q), which are a
# few percent at A = 114 and do not shrink with the record length. Over the input's offset within
# a step they move SNDR by up to 0.17 dB, so 0.25 dB is allowed.
@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75])
@pytest.mark.parametrize("cycles, length", [(101, 4096), (1999, 4096), (2039, 8192)])
def test_ideal_quantiser(offset, cycles, length):
    amplitude = 10 ** (-1 / 20)
    record = quantised(tone(amplitude, cycles, length) + offset * 2 / 256)
    result = analyse(record, cycles)
    theory = 6.02 * 8 + 1.76 - 1
    assert result.sndr_db == pytest.approx(theory, abs=0.25)
    assert result.enob == pytest.approx((theory - 1.76) / 6.02, abs=0.25 / 6.02)
    assert result.dbfs(1.0) == pytest.approx(-1.0, abs=0.02)
    assert result.signal_bin == cycles


def test_ideal_quantiser_at_seven_bits_is_six_db_lower():
    amplitude = 10 ** (-1 / 20)
    eight = analyse(quantised(tone(amplitude)), CYCLES).sndr_db
    seven = analyse(quantised(tone(amplitude), bits=7), CYCLES).sndr_db
    assert eight - seven == pytest.approx(6.02, abs=0.5)


# Known harmonic
def test_third_harmonic_sets_sfdr_and_thd():
    record = tone() + 1e-3 * tone(cycles=3 * CYCLES) + 1e-6 * np.random.default_rng(1).standard_normal(LENGTH)
    result = analyse(record, CYCLES)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.thd_db == pytest.approx(-60.0, abs=0.01)
    assert result.spur_bin == 3 * CYCLES
    assert 3 * CYCLES in result.harmonic_bins


def test_folded_harmonic_counts_as_distortion():
    # the second harmonic of bin 1499 folds to 4096 - 2998 = 1098
    cycles = 1499
    record = tone(cycles=cycles) + 1e-3 * tone(cycles=2 * cycles)
    result = analyse(record, cycles)
    assert 1098 in result.harmonic_bins
    assert result.spur_bin == 1098
    assert result.thd_db == pytest.approx(-60.0, abs=0.01)
    assert result.snr_db > 200


def test_spur_off_the_harmonics_is_noise_but_sets_sfdr():
    record = tone() + 1e-2 * tone(cycles=777) + 1e-3 * tone(cycles=2 * CYCLES)
    result = analyse(record, CYCLES)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert result.snr_db == pytest.approx(40.0, abs=0.01)
    assert result.thd_db == pytest.approx(-60.0, abs=0.01)
    assert result.sndr_db == pytest.approx(-10 * math.log10(1e-4 + 1e-6), abs=0.01)


def test_known_noise_sets_snr():
    noise = 1e-3
    record = tone(cycles=1021, length=8192) + noise * np.random.default_rng(7).standard_normal(8192)
    result = analyse(record, 1021)
    # noise power from 8192 samples is good to about 1.6 %, 0.07 dB
    assert result.snr_db == pytest.approx(10 * math.log10(0.5 / noise ** 2), abs=0.3)


def test_dc_is_left_out():
    record = tone() + 1e-3 * tone(cycles=2 * CYCLES) + 1e-4 * tone(cycles=500)
    plain = analyse(record, CYCLES)
    shifted = analyse(record + 0.4, CYCLES)
    assert shifted.sndr_db == pytest.approx(plain.sndr_db, abs=1e-9)
    assert shifted.sfdr_db == pytest.approx(plain.sfdr_db, abs=1e-9)


def test_factor_of_two_in_amplitude():
    noise = 1e-3 * np.random.default_rng(3).standard_normal(LENGTH)
    single = analyse(tone(0.25) + noise, CYCLES)
    double = analyse(tone(0.5) + noise, CYCLES)
    assert single.amplitude == pytest.approx(0.25, rel=1e-3)
    assert double.amplitude == pytest.approx(0.5, rel=1e-3)
    assert double.snr_db - single.snr_db == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("cycles, spur", [(101, 777), (777, 101)])
def test_tone_and_spur_swapped_fail(cycles, spur):
    record = tone(cycles=cycles) + 1e-2 * tone(cycles=spur)
    assert analyse(record, cycles).sfdr_db == pytest.approx(40.0, abs=0.01)
    with pytest.raises(SpectrumError, match="more power"):
        analyse(record, spur)


# Bad records
def test_cycles_not_coprime_fail():
    record = tone(cycles=100)
    with pytest.raises(SpectrumError, match="coprime"):
        analyse(record, 100)


@pytest.mark.parametrize("extra", [0.01, -0.01, 0.003, 0.0015, -0.0015])
def test_tone_off_its_bin_fails(extra):
    record = quantised(10 ** (-1 / 20) * tone(cycles=CYCLES + extra))
    with pytest.raises(SpectrumError, match="leaks"):
        analyse(record, CYCLES)


def test_wrong_cycles_fail():
    with pytest.raises(SpectrumError):
        analyse(tone(cycles=103), CYCLES)


@pytest.mark.parametrize("cycles", [0, -3, 2048, 2049, 5000, 101.5, "101", True, None, math.nan, math.inf])
def test_cycles_out_of_range_fail(cycles):
    with pytest.raises(SpectrumError):
        analyse(tone(), cycles)


def test_short_record_fails():
    with pytest.raises(SpectrumError, match="shorter"):
        analyse(tone(length=4093), 101)


@pytest.mark.parametrize("garble", ["nan", "inf", "text", "two_dimensional", "constant", "empty", "none"])
def test_garbled_record_fails(garble):
    record = tone()
    if garble == "nan":
        record[17] = np.nan
    elif garble == "inf":
        record[-1] = np.inf
    elif garble == "text":
        record = ["x"] * LENGTH
    elif garble == "two_dimensional":
        record = np.vstack([record, record])
    elif garble == "constant":
        record = np.full(LENGTH, 0.25)
    elif garble == "empty":
        record = []
    elif garble == "none":
        record = None
    with pytest.raises(SpectrumError):
        analyse(record, CYCLES)


def test_spectrum_error_is_a_value_error():
    assert issubclass(SpectrumError, ValueError)


# Cycle picker
@pytest.mark.parametrize("length, frequency, expected", [
    (4096, 1e6, 103),          # 102.4: 103 is nearer than 101
    (4096, 0.975e6, 101),      # 99.84
    (5000, 0.5e6, 61),         # 62.5, and 5000 has no odd prime factor but 5
    (5000, 0.41e6, 53),        # 51.25: 53 rather than 5's multiples
    (8192, 19.99e6, 4093),     # just under Nyquist
])
def test_pick_cycles(length, frequency, expected):
    cycles = pick_cycles(length, frequency, 40e6)
    assert cycles == expected
    assert is_prime(cycles)
    assert math.gcd(cycles, length) == 1


def test_picked_cycles_avoid_a_factor_of_the_length():
    # 5 is the nearest prime to 5.2, but divides 5000
    assert pick_cycles(5000, 5.2 / 5000 * 40e6, 40e6) == 7


@pytest.mark.parametrize("length, frequency", [(4095, 1e6), (4096, 0.0), (4096, 20e6), (4096, -1e6)])
def test_pick_cycles_rejects(length, frequency):
    with pytest.raises(SpectrumError):
        pick_cycles(length, frequency, 40e6)
