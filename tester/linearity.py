"""DNL and INL of a converter from its code histogram."""
from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: int

    @property
    def dnl_range(self):
        return float(self.dnl.min()), float(self.dnl.max())

    @property
    def inl_range(self):
        return float(self.inl.min()), float(self.inl.max())


def as_histogram(codes, counts):
    try:
        codes = np.asarray(codes, dtype=float)
        counts = np.asarray(counts, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("histogram is not numeric")
    if codes.ndim != 1 or counts.shape != codes.shape:
        raise LinearityError("histogram needs one count for each code")
    if len(codes) < 4:
        raise LinearityError(f"histogram of {len(codes)} codes is too short")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(counts))):
        raise LinearityError("histogram holds values that are not finite")
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) != 1):
        raise LinearityError("codes must be whole numbers, one after another")
    if np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise LinearityError("counts must be whole numbers, none negative")
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise LinearityError("no inner code was hit")
    return codes.astype(int), counts


def from_histogram(codes, counts, stimulus="sine"):
    """DNL and INL in LSB of the inner codes (all but the two end codes).

    A sine must overdrive both ends of the range, so both end codes hold more than an inner code
    does on average. A ramp must cover the range at a constant rate.
    """
    codes, counts = as_histogram(codes, counts)
    inner = counts[1:-1]
    if stimulus == "sine":
        if min(counts[0], counts[-1]) <= inner.mean():
            raise LinearityError("the sine does not overdrive both end codes")
        # transition levels of a full-scale sine, in units of its amplitude
        cumulative = np.cumsum(counts)[:-1] / counts.sum()
        widths = np.diff(-np.cos(np.pi * cumulative))
    elif stimulus == "ramp":
        widths = inner
    else:
        raise LinearityError(f"stimulus {stimulus!r} is neither sine nor ramp")
    dnl = widths / widths.mean() - 1
    # INL at each code's upper transition, against the line through the end transitions
    inl = np.cumsum(dnl)
    return Linearity(codes[1:-1], dnl, inl, int(np.count_nonzero(inner == 0)))
