"""Bounds that a working stage keeps, and the specification's limits on what the tester reads."""
from tester.gain import LEVELS, MAX_OFFSET, POSITIONS

# Readings are in volts. Neither a pin nor the differential vin can pass the 1.26 V supply, and
# 0.1 V is allowed beyond it.
PIN_RANGE = (-0.1, 1.36)
VIN_LIMIT = 1.36

# A stage that works, whatever its process and mismatch, reads inside these. Outside them the
# readings are almost always a setup mistake, so the message names the likely one.
GAIN_RANGE = (1.9, 2.1)
DAC_STEP_RANGE = (0.45, 0.55)
REDUNDANCY = 0.25

# the specification's trip windows before trim, differential volts
TRIP_HIGH = (0.065, 0.185)
TRIP_LOW = (-0.185, -0.065)


class CheckError(ValueError):
    pass


def pin(value, name, where):
    low, high = PIN_RANGE
    if not low <= value <= high:
        hint = " (millivolts? the file gives volts)" if abs(value) <= 1000 * high else ""
        raise CheckError(f"{where}: {name} {value:g} V lies outside {low:g} to {high:g} V{hint}")
    return value


def vin(value, where):
    if abs(value) > VIN_LIMIT:
        hint = " (millivolts? the file gives volts)" if abs(value) <= 1000 * VIN_LIMIT else ""
        raise CheckError(f"{where}: vin {value:g} V lies beyond +/-{VIN_LIMIT:g} V{hint}")
    return value


def nearest_level(value):
    name = min(LEVELS, key=lambda level: abs(LEVELS[level] - value))
    return name if abs(LEVELS[name] - value) <= MAX_OFFSET else None


def calibration(readings):
    """Names a swap or a wrong position where a calibration reading sits at another level."""
    for position, (tp, tn) in sorted(readings.items()):
        seen = POSITIONS[position]
        read = {"p": nearest_level(tp), "n": nearest_level(tn)}
        if read == {"p": seen["n"], "n": seen["p"]} and seen["p"] != seen["n"]:
            raise CheckError(f"position {position}: tp reads the {seen['n'].upper()} level and tn the "
                             f"{seen['p'].upper()} level (tp and tn swapped, or positions 01 and 11 exchanged)")
        for side, value in (("p", tp), ("n", tn)):
            if read[side] is not None and read[side] != seen[side]:
                raise CheckError(f"position {position}: t{side} reads the {read[side].upper()} level where it "
                                 f"should see {seen[side].upper()} (position columns in the wrong order?)")


def gain(value, dac_step):
    """Gain and DAC step (volts) against a working stage, with the mistake that each sign pattern means."""
    low, high = GAIN_RANGE
    step_low, step_high = DAC_STEP_RANGE
    if low <= -value <= high:
        if dac_step < 0:
            cause = "tp and tn swapped in the conversions?"
        else:
            cause = "vin's sign flipped, vinp and vinn exchanged?"
        raise CheckError(f"gain {value:.5f} is negative ({cause})")
    if low <= 1000 * value <= high:
        raise CheckError(f"gain {value:.6f} is 1/1000 of a working stage's (vin in millivolts?)")
    if low <= value / 1000 <= high:
        raise CheckError(f"gain {value:.5g} is 1000 times a working stage's (pins in millivolts?)")
    if not low <= value <= high:
        raise CheckError(f"gain {value:.5f} lies outside {low:g} to {high:g}, which no working stage reads "
                         f"(forced codes not applied, or the residue not on the pins?)")
    if step_low <= -dac_step <= step_high:
        raise CheckError(f"DAC step {1e3 * dac_step:.1f} mV is negative (code's sign flipped: fup and fdn exchanged?)")
    if not step_low <= dac_step <= step_high:
        raise CheckError(f"DAC step {1e3 * dac_step:.1f} mV lies outside {1e3 * step_low:.0f} to "
                         f"{1e3 * step_high:.0f} mV, about Vref (code column wrong, or references not at 0.85 and 0.35 V?)")


def trip(high, low):
    """Trip points (volts) inside the redundancy that the back end corrects."""
    for name, value, inside in (("trip_high", high, 0 < high < REDUNDANCY),
                                ("trip_low", low, -REDUNDANCY < low < 0)):
        if not inside:
            hint = " (vin in millivolts?)" if abs(value) > VIN_LIMIT else \
                " (vin not the differential input in volts, or a comparator that does not work)"
            raise CheckError(f"{name} {1e3 * value:.1f} mV lies outside the redundancy, "
                             f"0 to {'+' if value > 0 else '-'}{1e3 * REDUNDANCY:.0f} mV{hint}")


def decisions(vin_values, dh, dl):
    """Names a sign flip, an inversion or a swap that the decisions show."""
    order = sorted(range(len(vin_values)), key=lambda index: vin_values[index])
    for name, decided in (("dh", dh), ("dl", dl)):
        first, last = decided[order[0]], decided[order[-1]]
        if first == 1 and last == 0:
            raise CheckError(f"{name} falls as vin rises (vin's sign flipped, or {name} read inverted)")
    wrong = [vin_values[index] for index in order if dh[index] == 1 and dl[index] == 0]
    if wrong:
        raise CheckError(f"dh high with dl low at {1e3 * wrong[0]:.1f} mV (dh and dl swapped?)")


LIMITS = (
    ("trip_high_mv", 1e3 * TRIP_HIGH[0], 1e3 * TRIP_HIGH[1]),
    ("trip_low_mv", 1e3 * TRIP_LOW[0], 1e3 * TRIP_LOW[1]),
)


def verdicts(results):
    """(name, value, low, high, passed) for each figure that the specification limits."""
    values = {name: value for name, value, _ in results}
    return [(name, values[name], low, high, low <= values[name] <= high)
            for name, low, high in LIMITS if name in values]
