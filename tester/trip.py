"""Comparator trip points from the dh and dl decisions read back over an input ramp."""
from dataclasses import dataclass

import numpy as np

# One decision out of order within two ramp steps of the transition is taken as noise at the
# trip point. It gives three changes along the sorted ramp.
MAX_CHANGES = 3
FLIP_REACH = 2


class TripError(ValueError):
    pass


@dataclass(frozen=True)
class TripPoints:
    high: float
    low: float
    flips: int


def levels(values, name):
    try:
        decided = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TripError(f"{name}: decisions are not numeric")
    if decided.ndim != 1:
        raise TripError(f"{name}: decisions are not one list")
    if not np.all((decided == 0) | (decided == 1)):
        bad = decided[~((decided == 0) | (decided == 1))][0]
        raise TripError(f"{name}: decision {bad!r} is not 0 or 1")
    return decided.astype(int)


def crossing(inputs, decided, name):
    """Midway between the highest input decided low and the lowest decided high: (volts, flips)."""
    if decided[0] != 0 or decided[-1] != 1:
        raise TripError(f"{name} has no low-to-high transition inside the ramp")
    changes = int(np.count_nonzero(np.diff(decided)))
    if changes > MAX_CHANGES:
        raise TripError(f"{name} changes {changes} times along the ramp")
    last_low = int(np.nonzero(decided == 0)[0].max())
    first_high = int(np.nonzero(decided == 1)[0].min())
    if last_low - first_high > FLIP_REACH:
        raise TripError(f"{name} flips {last_low - first_high} steps away from its transition")
    return 0.5 * (inputs[last_low] + inputs[first_high]), (changes - 1) // 2


def trip_points(vin, dh, dl):
    """Trip points of both comparators, in differential volts, from one ramp in either direction."""
    try:
        inputs = np.asarray(vin, dtype=float)
    except (TypeError, ValueError):
        raise TripError("ramp inputs are not numeric")
    if inputs.ndim != 1 or len(inputs) < 4:
        raise TripError("a ramp needs at least four inputs in one list")
    if not np.all(np.isfinite(inputs)):
        raise TripError("ramp inputs are not finite")
    high = levels(dh, "dh")
    low = levels(dl, "dl")
    if not len(high) == len(low) == len(inputs):
        raise TripError(f"{len(inputs)} inputs against {len(high)} dh and {len(low)} dl decisions")

    order = np.argsort(inputs, kind="stable")
    inputs, high, low = inputs[order], high[order], low[order]
    if np.any(np.diff(inputs) <= 0):
        raise TripError("two decisions at the same input")

    # dh is above +125 mV, dl above -125 mV, so dh high with dl low is never a valid code
    wrong = np.nonzero((high == 1) & (low == 0))[0]
    if len(wrong):
        raise TripError(f"dh high with dl low at {1e3 * inputs[wrong[0]]:.1f} mV")

    trip_high, flips_high = crossing(inputs, high, "dh")
    trip_low, flips_low = crossing(inputs, low, "dl")
    return TripPoints(trip_high, trip_low, flips_high + flips_low)
