import numpy as np
import pytest

from tester.linearity import LinearityError, from_histogram

BITS = 8
CODES = np.arange(2 ** BITS)
LENGTH = 2 ** 18


def edges(moves=()):
    """Transition levels of an 8-bit converter over -1 to 1, with (transition, LSB) moves."""
    levels = np.linspace(-1, 1, 2 ** BITS + 1)[1:-1].copy()
    for transition, shift in moves:
        levels[transition] += shift * 2 / 2 ** BITS
    return levels


def sine_histogram(levels, overdrive=1.02):
    # 1021 cycles in 2^18 samples visit 2^18 evenly spaced phases
    x = overdrive * np.sin(2 * np.pi * 1021 * np.arange(LENGTH) / LENGTH + 0.1)
    return np.bincount(np.searchsorted(levels, x), minlength=2 ** BITS)


def ramp_histogram(levels, per_lsb=64):
    x = np.linspace(-1.01, 1.01, int(per_lsb * 2 ** BITS * 1.01))
    return np.bincount(np.searchsorted(levels, x), minlength=2 ** BITS)


def at(result, code):
    index = list(result.codes).index(code)
    return result.dnl[index], result.inl[index]


@pytest.mark.parametrize("stimulus, histogram", [("sine", sine_histogram), ("ramp", ramp_histogram)])
def test_ideal_converter(stimulus, histogram):
    result = from_histogram(CODES, histogram(edges()), stimulus)
    assert list(result.codes) == list(range(1, 2 ** BITS - 1))
    assert np.max(np.abs(result.dnl)) < 0.03
    assert np.max(np.abs(result.inl)) < 0.03
    assert result.missing == 0


# code 100 wide and 101 narrow, then the other way round
@pytest.mark.parametrize("shift", [0.5, -0.5])
@pytest.mark.parametrize("stimulus, histogram", [("sine", sine_histogram), ("ramp", ramp_histogram)])
def test_one_wide_code(shift, stimulus, histogram):
    result = from_histogram(CODES, histogram(edges([(100, shift)])), stimulus)
    assert at(result, 100)[0] == pytest.approx(shift, abs=0.03)
    assert at(result, 101)[0] == pytest.approx(-shift, abs=0.03)
    assert at(result, 100)[1] == pytest.approx(shift, abs=0.03)
    assert at(result, 101)[1] == pytest.approx(0.0, abs=0.03)


def test_code_twice_as_wide():
    result = from_histogram(CODES, sine_histogram(edges([(60, 0.5), (59, -0.5)])))
    assert at(result, 60)[0] == pytest.approx(1.0, abs=0.03)


def test_missing_code_is_counted():
    result = from_histogram(CODES, sine_histogram(edges([(150, -1.0)])))
    assert at(result, 150)[0] == pytest.approx(-1.0, abs=1e-9)
    assert result.missing == 1


def test_bowed_transfer_gives_inl():
    # transitions pushed out by 2 LSB at mid-scale along a parabola
    levels = edges()
    middle = np.linspace(-1, 1, len(levels))
    bowed = levels + 2 * (1 - middle ** 2) * 2 / 2 ** BITS
    result = from_histogram(CODES, sine_histogram(bowed))
    assert result.inl_range[1] == pytest.approx(2.0, abs=0.1)
    assert result.inl_range[0] == pytest.approx(0.0, abs=0.1)


def test_sine_that_does_not_overdrive_fails():
    with pytest.raises(LinearityError, match="overdrive"):
        from_histogram(CODES, sine_histogram(edges(), overdrive=0.98))


@pytest.mark.parametrize("garble", ["negative", "fraction", "nan", "text", "lengths", "short", "gap",
                                    "empty_inner", "stimulus"])
def test_garbled_histogram_fails(garble):
    codes = CODES.copy()
    counts = sine_histogram(edges()).astype(float)
    stimulus = "sine"
    if garble == "negative":
        counts[9] = -1
    elif garble == "fraction":
        counts[9] += 0.5
    elif garble == "nan":
        counts[9] = np.nan
    elif garble == "text":
        counts = ["x"] * len(codes)
    elif garble == "lengths":
        counts = counts[:-1]
    elif garble == "short":
        codes, counts = codes[:3], counts[:3]
    elif garble == "gap":
        codes = np.delete(codes, 5)
        counts = np.delete(counts, 5)
    elif garble == "empty_inner":
        counts[1:-1] = 0
    elif garble == "stimulus":
        stimulus = "triangle"
    with pytest.raises(LinearityError):
        from_histogram(codes, counts, stimulus)
