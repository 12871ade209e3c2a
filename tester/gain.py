"""Interstage gain and DAC step from the test pins, corrected for the test buffers' offsets."""
from dataclasses import dataclass

import numpy as np

# tester source levels, which the procedure knows only as set
LEVELS = {"vrefp": 0.85, "vcm": 0.6, "vrefn": 0.35}

# what each buffer sees in the calibration positions (tsel1 tsel0)
POSITIONS = {
    "01": {"p": "vrefp", "n": "vrefn"},
    "11": {"p": "vrefn", "n": "vrefp"},
    "10": {"p": "vcm", "n": "vcm"},
}

HANDOVER_HALF_WIDTH = 0.05
MAX_OFFSET = 0.02
# Below this offset step the VCM reading cannot place the hand-over, and it is taken at VCM.
MIN_STEP = 50e-6
MIN_SPAN = 0.01


class GainError(Exception):
    pass


@dataclass(frozen=True)
class Buffer:
    nmos_offset: float
    pmos_offset: float
    handover: float
    half_width: float

    def pair(self, level):
        """The input pair that carries a pin level, or None inside the hand-over."""
        if level >= self.handover + self.half_width:
            return "nmos"
        if level <= self.handover - self.half_width:
            return "pmos"
        return None

    def offset(self, level):
        pair = self.pair(level)
        if pair is None:
            raise GainError(f"pin level {level:.4g} V lies inside the hand-over")
        return self.nmos_offset if pair == "nmos" else self.pmos_offset


@dataclass(frozen=True)
class Conversion:
    code: int
    vin: float
    tp: float
    tn: float


@dataclass(frozen=True)
class Result:
    gain: float
    gain_positive: float
    gain_negative: float
    dac_step: float
    kept: tuple
    dropped: int


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise GainError(f"{what}: not a number ({value!r})")
    if not np.isfinite(number):
        raise GainError(f"{what}: not finite")
    return number


def calibrate(readings, levels=LEVELS, half_width=HANDOVER_HALF_WIDTH):
    """Offsets of both pairs and the hand-over of each buffer, from the three positions.

    readings maps each position ("01", "11", "10") to the pin pair (tp, tn).
    """
    missing = sorted(set(POSITIONS) - set(readings))
    if missing:
        raise GainError(f"calibration position {', '.join(missing)} not read")
    buffers = {}
    for index, side in enumerate("pn"):
        offsets = {}
        for position, seen in POSITIONS.items():
            pins = readings[position]
            if not isinstance(pins, (tuple, list)) or len(pins) != 2:
                raise GainError(f"position {position}: expected tp and tn")
            level = finite(levels[seen[side]], f"level {seen[side]}")
            offset = finite(pins[index], f"position {position}, t{side}") - level
            if abs(offset) > MAX_OFFSET:
                raise GainError(f"t{side} reads {1e3 * offset:.1f} mV off {seen[side]} in position {position}")
            offsets[seen[side]] = offset

        # The NMOS pair carries at VREFP and the PMOS pair at VREFN. Where VCM reads between the
        # two offsets places the hand-over about VCM.
        step = offsets["vrefp"] - offsets["vrefn"]
        share = 0.5 if abs(step) < MIN_STEP else (offsets["vcm"] - offsets["vrefn"]) / step
        share = min(max(share, 0.0), 1.0)
        centre = levels["vcm"] - (share - 0.5) * 2 * half_width
        buffers[side] = Buffer(offsets["vrefp"], offsets["vrefn"], centre, half_width)
    return buffers


def corrected(conversion, buffers):
    """Differential pin reading with each pin's pair offset removed, or None in the hand-over."""
    if buffers["p"].pair(conversion.tp) is None or buffers["n"].pair(conversion.tn) is None:
        return None
    tp = conversion.tp - buffers["p"].offset(conversion.tp)
    tn = conversion.tn - buffers["n"].offset(conversion.tn)
    return tp - tn


def sign_fit(points):
    """Common slope over one residue sign, one intercept for each code: (slope, {code: intercept})."""
    codes = sorted({code for code, _, _ in points})
    spread = max((np.ptp([vin for code, vin, _ in points if code == each]) for each in codes), default=0.0)
    if spread < MIN_SPAN:
        raise GainError("no code has readings far enough apart for a slope")
    matrix = np.array([[vin] + [float(code == each) for each in codes] for code, vin, _ in points])
    values = np.array([value for _, _, value in points])
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return float(solution[0]), dict(zip(codes, map(float, solution[1:])))


def split_fit(points):
    """Slopes of each residue sign, averaged: (gain, positive, negative)."""
    positive = [point for point in points if point[2] > 0]
    negative = [point for point in points if point[2] < 0]
    if not positive or not negative:
        raise GainError("need readings of each residue sign")
    slope_positive, _ = sign_fit(positive)
    slope_negative, _ = sign_fit(negative)
    return 0.5 * (slope_positive + slope_negative), slope_positive, slope_negative


def measure(calibration, conversions, levels=LEVELS, half_width=HANDOVER_HALF_WIDTH):
    """Gain and DAC step of the stage from its calibration and forced-code readings."""
    buffers = calibrate(calibration, levels, half_width)
    points = []
    kept = []
    for conversion in conversions:
        if conversion.code not in (-1, 0, 1):
            raise GainError(f"code {conversion.code} is not -1, 0 or +1")
        for name in ("vin", "tp", "tn"):
            finite(getattr(conversion, name), name)
        value = corrected(conversion, buffers)
        if value is None:
            continue
        points.append((conversion.code, conversion.vin, value))
        kept.append(conversion)
    gain, positive, negative = split_fit(points)

    # DAC step across the signs, from what is left once the gain is taken out
    codes = sorted({code for code, _, _ in points})
    if len(codes) < 2:
        raise GainError("need forced readings of two codes for the DAC step")
    levels_left = [np.mean([value - gain * vin for code, vin, value in points if code == each]) for each in codes]
    dac_step = -float(np.polyfit(codes, levels_left, 1)[0])
    return Result(gain, positive, negative, dac_step, tuple(kept), len(conversions) - len(kept))
