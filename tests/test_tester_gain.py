import math

import pytest

from tester.gain import (HANDOVER_HALF_WIDTH, LEVELS, Conversion, GainError, calibrate, measure)

VCM = LEVELS["vcm"]
STEP = 0.5


class Pins:
    """Two buffers whose offset jumps from the PMOS to the NMOS pair at a sharp hand-over."""

    def __init__(self, p=(1.5e-3, -1e-3), n=(-1e-3, 0.5e-3), handover=VCM):
        self.offsets = {"p": p, "n": n}
        self.handover = handover

    def read(self, side, level):
        nmos, pmos = self.offsets[side]
        return level + (nmos if level > self.handover else pmos)

    def calibration(self):
        return {
            "01": (self.read("p", LEVELS["vrefp"]), self.read("n", LEVELS["vrefn"])),
            "11": (self.read("p", LEVELS["vrefn"]), self.read("n", LEVELS["vrefp"])),
            "10": (self.read("p", VCM), self.read("n", VCM)),
        }

    def convert(self, code, vin, gain=2.0):
        residue = gain * vin - code * STEP
        return Conversion(code, vin, self.read("p", VCM + residue / 2), self.read("n", VCM - residue / 2))


def standard(pins, positive=2.0, negative=2.0):
    return [pins.convert(1, 0.4, positive), pins.convert(-1, -0.4, negative),
            pins.convert(1, 0.5, positive), pins.convert(-1, -0.5, negative)]


def test_known_answer():
    pins = Pins()
    result = measure(pins.calibration(), standard(pins))
    assert result.gain == pytest.approx(2.0, abs=1e-9)
    assert result.dac_step == pytest.approx(STEP, abs=1e-9)
    assert result.dropped == 0


def test_dac_step_needs_the_offset_correction():
    # uncorrected, the positive readings carry 1 mV of offset and the negative ones none
    pins = Pins()
    raw = [(c.code, c.tp - c.tn - 2.0 * c.vin) for c in standard(pins)]
    raw_step = (sum(v for code, v in raw if code == -1) - sum(v for code, v in raw if code == 1)) / 4
    assert raw_step == pytest.approx(STEP - 0.5e-3, abs=1e-9)
    assert measure(pins.calibration(), standard(pins)).dac_step == pytest.approx(STEP, abs=1e-9)


def test_factor_of_two_is_reported():
    pins = Pins()
    assert measure(pins.calibration(), standard(pins, 4.0, 4.0)).gain == pytest.approx(4.0, abs=1e-9)


def test_swapped_pins_read_negative_gain():
    pins = Pins()
    swapped = [Conversion(c.code, c.vin, c.tn, c.tp) for c in standard(pins)]
    assert measure(pins.calibration(), swapped).gain == pytest.approx(-2.0, abs=1e-9)


def test_swapped_positions_fail():
    pins = Pins()
    readings = pins.calibration()
    readings["01"], readings["11"] = readings["11"], readings["01"]
    with pytest.raises(GainError):
        measure(readings, standard(pins))


@pytest.mark.parametrize("positive, negative", [(2.004, 1.996), (1.996, 2.004)])
def test_signs_are_averaged(positive, negative):
    pins = Pins()
    result = measure(pins.calibration(), standard(pins, positive, negative))
    assert result.gain_positive == pytest.approx(positive, abs=1e-9)
    assert result.gain_negative == pytest.approx(negative, abs=1e-9)
    assert result.gain == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("larger", ["positive", "negative"])
def test_groups_of_unequal_size_weigh_alike(larger):
    # three readings at 2.004 and two at 1.996 average to 2.0, where a pooled fit would not
    pins = Pins()
    sign = 1 if larger == "positive" else -1
    big = [pins.convert(sign, sign * vin, 2.004) for vin in (0.4, 0.45, 0.5)]
    small = [pins.convert(-sign, -sign * vin, 1.996) for vin in (0.4, 0.5)]
    assert measure(pins.calibration(), big + small).gain == pytest.approx(2.0, abs=1e-9)


def test_reading_inside_the_handover_is_dropped():
    pins = Pins()
    # 2 * 0.28 - 0.5 puts tp at 0.63 V, inside 0.55 to 0.65 V, read here with a wild offset
    inside = pins.convert(1, 0.28)
    inside = Conversion(inside.code, inside.vin, inside.tp + 5e-3, inside.tn)
    result = measure(pins.calibration(), standard(pins) + [inside])
    assert result.dropped == 1
    assert result.gain == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("share, centre", [(0.0, VCM + HANDOVER_HALF_WIDTH), (1.0, VCM - HANDOVER_HALF_WIDTH),
                                           (0.5, VCM), (0.25, VCM + HANDOVER_HALF_WIDTH / 2)])
@pytest.mark.parametrize("nmos, pmos", [(1e-3, -1e-3), (-1e-3, 1e-3)])
def test_handover_is_placed_from_the_vcm_reading(share, centre, nmos, pmos):
    readings = Pins(p=(nmos, pmos), n=(nmos, pmos)).calibration()
    middle = pmos + share * (nmos - pmos)
    readings["10"] = (VCM + middle, VCM + middle)
    buffers = calibrate(readings)
    for side in "pn":
        assert buffers[side].handover == pytest.approx(centre, abs=1e-9)
    assert buffers["p"].nmos_offset == pytest.approx(nmos, abs=1e-12)
    assert buffers["p"].pmos_offset == pytest.approx(pmos, abs=1e-12)
    assert buffers["n"].nmos_offset == pytest.approx(nmos, abs=1e-12)
    assert buffers["n"].pmos_offset == pytest.approx(pmos, abs=1e-12)


def test_small_step_places_the_handover_at_vcm():
    readings = Pins(p=(10e-6, 0.0), n=(0.0, 0.0)).calibration()
    readings["10"] = (VCM + 1e-3, VCM)
    assert calibrate(readings)["p"].handover == pytest.approx(VCM, abs=1e-12)


def test_one_sign_only_fails():
    pins = Pins()
    with pytest.raises(GainError):
        measure(pins.calibration(), [pins.convert(1, 0.4), pins.convert(1, 0.5)])


def test_one_reading_a_sign_fails():
    pins = Pins()
    with pytest.raises(GainError):
        measure(pins.calibration(), [pins.convert(1, 0.5), pins.convert(-1, -0.5)])


def test_missing_position_fails():
    pins = Pins()
    readings = pins.calibration()
    del readings["10"]
    with pytest.raises(GainError):
        measure(readings, standard(pins))


@pytest.mark.parametrize("value", [math.nan, "0.85", None])
def test_garbled_calibration_fails(value):
    pins = Pins()
    readings = pins.calibration()
    readings["01"] = (value, readings["01"][1])
    if value == "0.85":
        readings["01"] = ("x0.85", readings["01"][1])
    with pytest.raises(GainError):
        measure(readings, standard(pins))


def test_garbled_conversion_fails():
    pins = Pins()
    conversions = standard(pins)
    conversions[1] = Conversion(-1, -0.4, math.inf, conversions[1].tn)
    with pytest.raises(GainError):
        measure(pins.calibration(), conversions)


def test_unknown_code_fails():
    pins = Pins()
    conversions = standard(pins) + [Conversion(2, 0.1, 0.6, 0.6)]
    with pytest.raises(GainError):
        measure(pins.calibration(), conversions)


def test_position_without_pins_fails():
    pins = Pins()
    readings = pins.calibration()
    readings["11"] = None
    with pytest.raises(GainError):
        measure(readings, standard(pins))
