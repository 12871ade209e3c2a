#!/usr/bin/env python3
"""Power-down current and wake-up time, from the table of the pd and wake benches (wake.dat)."""
import os
import sys

import numpy as np

try:
    from benches.table import MeasureError, column, read_columns
except ImportError:
    from table import MeasureError, column, read_columns

PERIOD_NS = 25.0
# end of p2, where the stage bench reads its residue and common mode (p2e falling)
JUDGE_NS = 24.05

# power-down current: whole cycles just before pd falls, after at least this many in power-down
CURRENT_CYCLES = 2
FIRST_CYCLE = 2

# settled: the bias current within 1% and the output common mode within 5 mV of their final values
BIAS_BAND = 0.01
OCM_BAND_V = 0.005

# The final values are the means over the last cycles of the run, which must be flat to a
# fraction of each band, so that a run that is still moving at its end gives no figure.
FINAL_CYCLES = 10
BIAS_FLAT = 0.003
OCM_FLAT_V = 0.002

# core resistor voltage below which the bias counts as off
BIAS_ON_V = 0.02


def read_table(path):
    return read_columns(path, first="time", ordered=True)


def pd_fall_ns(table):
    """Time at which pd falls through half its starting level, or None if it stays high."""
    time = column(table, "time")
    pd = column(table, "v(pd)")
    if pd[0] < 0.5:
        raise MeasureError(f"pd starts at {pd[0]:.3g} V, not high")
    below = np.nonzero(pd < pd[0] / 2)[0]
    if below.size == 0:
        return None
    k = below[0]
    if np.any(pd[k:] > pd[0] / 2):
        raise MeasureError("pd rises again after it has fallen")
    fraction = (pd[k - 1] - pd[0] / 2) / (pd[k - 1] - pd[k])
    return 1e9 * (time[k - 1] + fraction * (time[k] - time[k - 1]))


def mean(table, values, start_ns, stop_ns):
    """Time average of values over [start_ns, stop_ns], with the ends interpolated."""
    time = column(table, "time")
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    # a run that ends on a cycle boundary may stop a rounding error short of it
    slack = 1e-15
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start_ns:g} to {stop_ns:g} ns outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def pin_currents(table):
    """Mean current out of each pin's source, with the next-stage copy's reference and VCM draw
    taken out, since they are the load's."""
    ladder = column(table, "i(v.xnext.vladder)")
    return {
        "supply": -column(table, "i(vsup)"),
        "vrefp": -column(table, "i(vrp)") - ladder,
        "vrefn": -column(table, "i(vrn)") + ladder,
        "vcm": -column(table, "i(vcms)") - column(table, "i(v.xnext.vcmsense)"),
    }


def power_down_current(table, end_ns):
    """Sum of the magnitudes of the four pins' mean currents (A) over the last whole cycles before
    end_ns. A current into a reference pin loads its buffer as much as one out of it, so none
    cancels another."""
    stop = np.floor(end_ns / PERIOD_NS + 1e-9) * PERIOD_NS
    start = stop - CURRENT_CYCLES * PERIOD_NS
    if start < FIRST_CYCLE * PERIOD_NS:
        raise MeasureError(f"power-down ends at {end_ns:g} ns, too early for {CURRENT_CYCLES} "
                           f"cycles after the first {FIRST_CYCLE}")
    parts = {name: mean(table, values, start, stop) for name, values in pin_currents(table).items()}
    return sum(abs(value) for value in parts.values()), parts


def period_average(table, name):
    """Mean of a column over one period centred on each time point (ns, values), which takes out
    the ripple that the switching leaves on the bias lines."""
    time = column(table, "time")
    values = column(table, name)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    half = 0.5 * PERIOD_NS * 1e-9
    inside = (time - half >= time[0]) & (time + half <= time[-1])
    centres = time[inside]
    if centres.size < 2:
        raise MeasureError("run shorter than a period")
    average = (np.interp(centres + half, time, integral) - np.interp(centres - half, time, integral))
    return 1e9 * centres, average / (2 * half)


def bias_settling_ns(table, fall_ns):
    """Time after pd falls until the core resistor's voltage, and so the reference current, stays
    within BIAS_BAND of its final value, averaged over a period."""
    time, reference = period_average(table, "v(xdut.xbias.nr)")
    first = time[-1] - FINAL_CYCLES * PERIOD_NS
    if first <= fall_ns:
        raise MeasureError("the run ends too soon after pd falls to judge the bias")
    last = time >= first
    target = float(np.mean(reference[last]))
    if target < BIAS_ON_V:
        raise MeasureError(f"bias off at the end of the run (v(nr) = {target:.3g} V)")
    if np.ptp(reference[last]) > BIAS_FLAT * target:
        raise MeasureError("bias still moving at the end of the run")
    after = time >= fall_ns
    outside = np.nonzero(after & (np.abs(reference / target - 1) > BIAS_BAND))[0]
    if outside.size == 0:
        return 0.0, target
    k = outside[-1]
    if k + 1 >= len(time) or time[k + 1] >= first:
        raise MeasureError("bias not settled before the end of the run")
    # where the last excursion re-enters the band
    edge = target * (1 + np.sign(reference[k] - target) * BIAS_BAND)
    fraction = (reference[k] - edge) / (reference[k] - reference[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k]) - fall_ns, target


def common_mode_samples(table, fall_ns):
    """Output common mode against VCM at the end of every p2 after pd falls: instants and values."""
    time = column(table, "time")
    end_ns = 1e9 * time[-1]
    first = np.ceil((fall_ns - JUDGE_NS) / PERIOD_NS)
    instants = np.arange(first, end_ns / PERIOD_NS) * PERIOD_NS + JUDGE_NS
    instants = instants[(instants > fall_ns) & (instants <= end_ns)]
    if instants.size == 0:
        raise MeasureError("no p2 after pd falls")
    at = lambda name: np.interp(instants * 1e-9, time, column(table, name))
    return instants, (at("v(voutp)") + at("v(voutn)")) / 2 - at("v(vcm)")


def common_mode_settling_ns(table, fall_ns):
    """Time after pd falls to the first p2 end from which the output common mode stays within
    OCM_BAND_V of its final value, and that value against VCM."""
    instants, offsets = common_mode_samples(table, fall_ns)
    first = 1e9 * column(table, "time")[-1] - FINAL_CYCLES * PERIOD_NS
    last = instants >= first
    if np.count_nonzero(last) < FINAL_CYCLES - 1 or np.count_nonzero(~last) == 0:
        raise MeasureError("the run ends too soon after pd falls to judge the common mode")
    target = float(np.mean(offsets[last]))
    if np.ptp(offsets[last]) > OCM_FLAT_V:
        raise MeasureError("output common mode still moving at the end of the run")
    outside = np.nonzero(np.abs(offsets - target) > OCM_BAND_V)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if instants[settled] >= first:
        raise MeasureError("output common mode not settled before the end of the run")
    return instants[settled] - fall_ns, target


def pd_figures(table):
    fall = pd_fall_ns(table)
    end = fall if fall is not None else 1e9 * column(table, "time")[-1]
    total, parts = power_down_current(table, end)
    figures = {"idd_ua": 1e6 * total}
    figures.update({f"{name}_ua": 1e6 * value for name, value in parts.items()})
    return figures


def wake_figures(table):
    fall = pd_fall_ns(table)
    if fall is None:
        raise MeasureError("pd never falls")
    bias_ns, _ = bias_settling_ns(table, fall)
    ocm_ns, ocm = common_mode_settling_ns(table, fall)
    return {"time_ns": max(bias_ns, ocm_ns), "bias_ns": bias_ns, "ocm_ns": ocm_ns,
            "ocm_mv": 1e3 * ocm}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("pd", "wake"):
        print("usage: wake.py pd|wake", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "wake.dat"))
        figures = (pd_figures if argv[0] == "pd" else wake_figures)(table)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
