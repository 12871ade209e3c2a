#!/usr/bin/env python3
"""Residue, decisions and power of the stage and settle benches.

Reads the wrdata table that the deck leaves in $SIGNOFF_DIR (BENCH.dat) and
the schedule of benches/sequence.py, and prints the bench's figures.
"""
import os
import sys

import numpy as np

try:
    from benches import sequence
    from benches.table import MeasureError, column, read_columns
except ImportError:
    import sequence
    from table import MeasureError, column, read_columns

# Cf is four units, each Cs half two
BOTTOM_WEIGHTS = {"bf": 0.5, "ba": 0.25, "bb": 0.25}
TRIP_WINDOW = (0.065, 0.185)
UNDECIDED = (0.3, 0.7)


def read_table(path):
    return read_columns(path, first="time", ordered=True)


def at(table, name, time_ns):
    time = table["time"]
    t = time_ns * 1e-9
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"{name}: {time_ns} ns outside the run")
    return float(np.interp(t, time, column(table, name)))


def copy_voltage(table, side, time_ns):
    """Charge-weighted voltage across the copy's capacitors on one side."""
    bottom = sum(weight * at(table, f"v(xnext.xmdac.{plate}{side})", time_ns)
                 for plate, weight in BOTTOM_WEIGHTS.items())
    return bottom - at(table, f"v(xnext.sum{side})", time_ns)


def level(value, supply):
    share = value / supply
    if UNDECIDED[0] < share < UNDECIDED[1]:
        return None
    return share >= UNDECIDED[1]


def conversions(table, cycles, delay_ns=0.0, inputs=("v(vinp)", "v(vinn)")):
    """Judged conversions, with Vin read from inputs at delay_ns after p1e falls."""
    supply = float(np.max(column(table, "v(vsup)")))
    if supply <= 0:
        raise MeasureError("supply column is not positive")
    out = []
    for cycle, times in zip(cycles, sequence.instants(cycles)):
        if not cycle.role:
            continue
        sample = times.sample + delay_ns
        vin = at(table, inputs[0], sample) - at(table, inputs[1], sample)
        vref = at(table, "v(vrefp)", times.judge) - at(table, "v(vrefn)", times.judge)
        high = level(at(table, "v(dh)", times.judge), supply)
        low = level(at(table, "v(dl)", times.judge), supply)
        residue = copy_voltage(table, "p", times.judge) - copy_voltage(table, "n", times.judge)
        bad = high is None or low is None or (high and not low)
        bad = bad or (high is not None and high and vin < TRIP_WINDOW[0])
        bad = bad or (high is not None and not high and vin > TRIP_WINDOW[1])
        bad = bad or (low is not None and not low and vin > -TRIP_WINDOW[0])
        bad = bad or (low is not None and low and vin < -TRIP_WINDOW[1])
        if high is None or low is None:
            # an undecided code is judged against the worse of its readings
            codes = [1, 0, -1]
        else:
            codes = [1 if high else (-1 if not low else 0)]
        error = max(abs(residue - (2 * vin - code * vref)) for code in codes)
        out.append({"role": cycle.role, "vin": vin, "vref": vref, "code": codes[0], "codes": codes,
                    "sample_ns": times.sample, "residue": residue, "error": error, "bad": bad})
    return out


def power_mw(table, start_ns, stop_ns):
    time = column(table, "time")
    mask = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no time points in the power window")
    delivered = np.zeros(np.count_nonzero(mask))
    for source, node in (("vsup", "vsup"), ("vrp", "vrp_src"), ("vrn", "vrn_src"), ("vcms", "vcm_src")):
        delivered += -column(table, f"i({source})")[mask] * column(table, f"v({node})")[mask]

    # the copy's ladder and VCM draw are the load's, not the stage's
    ladder = column(table, "i(v.xnext.vladder)")[mask]
    delivered -= ladder * (column(table, "v(vrp_src)")[mask] - column(table, "v(vrn_src)")[mask])
    delivered -= column(table, "i(v.xnext.vcmsense)")[mask] * column(table, "v(vcm_src)")[mask]
    t = time[mask]
    energy = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(t))
    return 1e3 * energy / (t[-1] - t[0])


def output_common_mode(table, time_ns):
    return (at(table, "v(voutp)", time_ns) + at(table, "v(voutn)", time_ns)) / 2


def reset_residue(table, times):
    """Largest differential output left at the end of p1, when the reset should have cleared it."""
    ends = [t.start + sequence.P1_FALL_NS - sequence.EDGE_NS for t in times]
    return max(abs(at(table, "v(voutp)", end) - at(table, "v(voutn)", end)) for end in ends)


def stage_figures(table):
    cycles = sequence.STAGE
    results = conversions(table, cycles)
    if len(results) != 16:
        raise MeasureError(f"{len(results)} judged conversions, expected 16")
    times = sequence.instants(cycles)
    judged = [t for c, t in zip(cycles, times) if c.role]
    drift = output_common_mode(table, judged[-1].judge) - output_common_mode(table, judged[0].judge)
    return {
        "res_err_mv": 1e3 * max(r["error"] for r in results),
        "bad_codes": sum(r["bad"] for r in results),
        "power_mw": power_mw(table, judged[0].start, judged[-1].end),
        "ocm_drift_mv": 1e3 * drift,
        "ocm_mv": 1e3 * (output_common_mode(table, judged[-1].judge) - at(table, "v(vcm_src)", judged[-1].judge)),
        "reset_mv": 1e3 * reset_residue(table, judged),
    }


def settle_figures(table):
    results = {r["role"]: r for r in conversions(table, sequence.SETTLE)}
    for role in ("up", "up_long", "down", "down_long"):
        if role not in results:
            raise MeasureError(f"conversion {role} missing")
    up = abs(results["up"]["residue"] - results["up_long"]["residue"])
    down = abs(results["down"]["residue"] - results["down_long"]["residue"])
    # the long phases against 2 Vin - D Vref, so that a stage that never moves cannot look settled
    final = max(results["up_long"]["error"], results["down_long"]["error"])
    return {"err_mv": 1e3 * max(up, down), "up_mv": 1e3 * up, "down_mv": 1e3 * down,
            "final_err_mv": 1e3 * final}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("stage", "settle"):
        print("usage: residue.py stage|settle", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, f"{bench}.dat"))
        figures = stage_figures(table) if bench == "stage" else settle_figures(table)
    except MeasureError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
