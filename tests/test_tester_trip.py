import numpy as np
import pytest

from tester.trip import TripError, trip_points

# inputs on odd millivolts, so trip points on even ones lie midway between two decisions
RAMP = np.round(-0.301 + 0.002 * np.arange(302), 6)


def decide(vin, high=0.130, low=-0.110):
    vin = np.asarray(vin)
    return (vin > high).astype(int), (vin > low).astype(int)


@pytest.mark.parametrize("high, low", [(0.130, -0.110), (0.110, -0.130)])
@pytest.mark.parametrize("direction", ["rising", "falling", "shuffled"])
def test_known_trip_points(high, low, direction):
    vin = RAMP.copy()
    if direction == "falling":
        vin = vin[::-1]
    elif direction == "shuffled":
        vin = np.random.default_rng(5).permutation(vin)
    dh, dl = decide(vin, high, low)
    result = trip_points(vin, dh, dl)
    assert result.high == pytest.approx(high, abs=1e-9)
    assert result.low == pytest.approx(low, abs=1e-9)
    assert result.flips == 0


def test_trip_point_is_read_to_half_a_step():
    dh, dl = decide(RAMP, 0.1315, -0.1085)
    result = trip_points(RAMP, dh, dl)
    assert result.high == pytest.approx(0.132, abs=1e-9)
    assert result.low == pytest.approx(-0.108, abs=1e-9)


def test_swapped_outputs_fail():
    dh, dl = decide(RAMP)
    with pytest.raises(TripError, match="dh high with dl low"):
        trip_points(RAMP, dl, dh)


def test_inputs_of_the_wrong_sign_fail():
    dh, dl = decide(RAMP)
    with pytest.raises(TripError, match="no low-to-high"):
        trip_points(-RAMP, dh, dl)


# RAMP[215] is 0.129 and RAMP[216] 0.131, either side of the high trip point
@pytest.mark.parametrize("flipped, expected", [(214, 0.128), (213, 0.127), (217, 0.132), (218, 0.133)])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_one_flip_near_the_trip_point_is_allowed(flipped, expected, direction):
    dh, dl = decide(RAMP)
    dh[flipped] = 1 - dh[flipped]
    vin = RAMP
    if direction == "falling":
        vin, dh, dl = vin[::-1], dh[::-1], dl[::-1]
    result = trip_points(vin, dh, dl)
    assert result.high == pytest.approx(expected, abs=1e-9)
    assert result.low == pytest.approx(-0.110, abs=1e-9)
    assert result.flips == 1


@pytest.mark.parametrize("index", [205, 212, 219, 226])
def test_flip_far_from_the_trip_point_fails(index):
    dh, dl = decide(RAMP)
    dh[index] = 1 - dh[index]
    with pytest.raises(TripError, match="steps away"):
        trip_points(RAMP, dh, dl)


def test_two_flips_fail():
    dh, dl = decide(RAMP)
    dl[90] = 1
    dl[100] = 0
    with pytest.raises(TripError, match="changes 5 times"):
        trip_points(RAMP, dh, dl)


@pytest.mark.parametrize("which", ["dh", "dl"])
@pytest.mark.parametrize("value", [0, 1])
def test_no_transition_fails(which, value):
    dh, dl = decide(RAMP)
    if which == "dh":
        dh[:] = value
        if value == 1:
            dl[:] = 1
    else:
        dl[:] = value
        if value == 0:
            dh[:] = 0
    with pytest.raises(TripError, match="no low-to-high"):
        trip_points(RAMP, dh, dl)


def test_ramp_short_of_the_high_trip_fails():
    vin = RAMP[RAMP < 0.1]
    dh, dl = decide(vin)
    with pytest.raises(TripError, match="dh has no"):
        trip_points(vin, dh, dl)


@pytest.mark.parametrize("garble", ["nan_input", "text_input", "decision_two", "decision_half",
                                    "text_decision", "lengths", "repeated", "short", "two_dimensional"])
def test_garbled_readings_fail(garble):
    vin = RAMP.copy()
    dh, dl = decide(vin)
    dh, dl = list(dh), list(dl)
    if garble == "nan_input":
        vin[3] = np.nan
    elif garble == "text_input":
        vin = ["x"] * len(vin)
    elif garble == "decision_two":
        dh[10] = 2
    elif garble == "decision_half":
        dl[10] = 0.5
    elif garble == "text_decision":
        dl[10] = "high"
    elif garble == "lengths":
        dl = dl[:-1]
    elif garble == "repeated":
        vin[11] = vin[10]
    elif garble == "short":
        vin, dh, dl = [-0.2, 0.2, 0.0], [0, 1, 0], [0, 1, 1]
    elif garble == "two_dimensional":
        vin = np.vstack([vin, vin])
    with pytest.raises(TripError):
        trip_points(vin, dh, dl)
