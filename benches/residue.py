#!/usr/bin/env python3
"""Residue, decisions and power of the stage and settle benches.

Reads the wrdata table that the deck leaves in $SIGNOFF_DIR (BENCH.dat) and
the schedule of benches/sequence.py, and prints the bench's figures. `report`
writes the record of a stage run over mismatch samples.
"""
import os
import sys

import numpy as np

try:
    from benches import sequence
    from benches.table import MeasureError, column, read_columns
    from benches.table import sample_figures as table_sample_figures, write_record
except ImportError:
    import sequence
    from table import MeasureError, column, read_columns
    from table import sample_figures as table_sample_figures, write_record

# Cf is four units, each Cs half two
BOTTOM_WEIGHTS = {"bf": 0.5, "ba": 0.25, "bb": 0.25}
TRIP_WINDOW = (0.065, 0.185)
UNDECIDED = (0.3, 0.7)

# conversions whose ideal residue reaches 90% of the +/-0.5 V range count as full scale
FULL_SCALE_V = 0.45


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


def conversions(table, cycles, delay_ns=0.0, inputs=("v(vinp)", "v(vinn)"), period_ns=sequence.PERIOD_NS,
                gap_ns=sequence.NON_OVERLAP_NS):
    """Judged conversions, with Vin read from inputs at delay_ns after p1e falls."""
    supply = float(np.max(column(table, "v(vsup)")))
    if supply <= 0:
        raise MeasureError("supply column is not positive")
    out = []
    for cycle, times in zip(cycles, sequence.instants(cycles, period_ns, gap_ns)):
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


def full_scale_common_mode(table, results, judged):
    """Output common mode against VCM at the end of p2, furthest from VCM over full-scale residues."""
    offsets = []
    for result, times in zip(results, judged):
        ideal = 2 * result["vin"] - result["code"] * result["vref"]
        if abs(ideal) >= FULL_SCALE_V:
            offsets.append(output_common_mode(table, times.judge) - at(table, "v(vcm_src)", times.judge))
    if not offsets:
        raise MeasureError("no judged conversion with a full-scale residue")
    return max(offsets, key=abs)


def reset_residue(table, times, period_ns=sequence.PERIOD_NS, gap_ns=sequence.NON_OVERLAP_NS):
    """Largest differential output left at the end of p1, when the reset should have cleared it."""
    p1_fall = sequence.timing(period_ns, gap_ns).p1_fall
    ends = [t.start + p1_fall - sequence.EDGE_NS for t in times]
    return max(abs(at(table, "v(voutp)", end) - at(table, "v(voutn)", end)) for end in ends)


def stage_figures(table, period_ns=sequence.PERIOD_NS, gap_ns=sequence.NON_OVERLAP_NS):
    cycles = sequence.STAGE
    results = conversions(table, cycles, period_ns=period_ns, gap_ns=gap_ns)
    if len(results) != 16:
        raise MeasureError(f"{len(results)} judged conversions, expected 16")
    times = sequence.instants(cycles, period_ns, gap_ns)
    judged = [t for c, t in zip(cycles, times) if c.role]
    drift = output_common_mode(table, judged[-1].judge) - output_common_mode(table, judged[0].judge)
    return {
        "res_err_mv": 1e3 * max(r["error"] for r in results),
        "bad_codes": sum(r["bad"] for r in results),
        "power_mw": power_mw(table, judged[0].start, judged[-1].end),
        "ocm_drift_mv": 1e3 * drift,
        "ocm_mv": 1e3 * full_scale_common_mode(table, results, judged),
        "reset_mv": 1e3 * reset_residue(table, judged, period_ns, gap_ns),
    }


def settle_figures(table, period_ns=sequence.PERIOD_NS):
    results = {r["role"]: r for r in conversions(table, sequence.SETTLE, period_ns=period_ns)}
    for role in ("up", "up_long", "down", "down_long"):
        if role not in results:
            raise MeasureError(f"conversion {role} missing")
    up = abs(results["up"]["residue"] - results["up_long"]["residue"])
    down = abs(results["down"]["residue"] - results["down_long"]["residue"])
    # the long phases against 2 Vin - D Vref, so that a stage that never moves cannot look settled
    final = max(results["up_long"]["error"], results["down_long"]["error"])
    return {"err_mv": 1e3 * max(up, down), "up_mv": 1e3 * up, "down_mv": 1e3 * down,
            "final_err_mv": 1e3 * final}


# the stage rows' limits, for the mismatch record
RES_ERR_LIMIT_MV = 3.9
OCM_LIMIT_MV = 20.0
RECORD_COLUMNS = [("res_err_mv", "res_err_mv (mV)", "{:.3f}"), ("bad_codes", "bad_codes", "{:.0f}"),
                  ("ocm_mv", "ocm_mv (mV)", "{:.2f}"), ("ocm_drift_mv", "ocm_drift_mv (mV)", "{:.2f}"),
                  ("reset_mv", "reset_mv (mV)", "{:.3f}"), ("power_mw", "power_mw (mW)", "{:.4f}")]


def sample_figures(out):
    """{sample number: figures} from the post logs of a stage mismatch run, None where a run gave none."""
    return table_sample_figures(out, "stage", [name for name, _, _ in RECORD_COLUMNS])


def sample_passes(figures):
    return (figures is not None and figures["res_err_mv"] <= RES_ERR_LIMIT_MV
            and figures["bad_codes"] == 0 and abs(figures["ocm_mv"]) <= OCM_LIMIT_MV)


def report(samples, command):
    """The stage's mismatch record in reStructuredText, and whether every sample meets the rows."""
    passing = sum(sample_passes(figures) for figures in samples.values())
    lines = [
        "Whole stage over mismatch",
        "=========================",
        "",
        f"The stage bench over {len(samples)} fixed-seed mismatch samples at ss_bcs_hot (ss, bcs passives,",
        "1.14 V, 105 C), on the drawn core's C-only extraction and the other leaves' schematics.",
        "Sample N uses seed N. A sample passes when its residue error is at most",
        f"{RES_ERR_LIMIT_MV} mV, it has no bad code and its output common mode at the end of p2 at a",
        f"full-scale residue (ocm_mv) lies within +/-{OCM_LIMIT_MV:g} mV of VCM. A run that gave no figures",
        "is listed with no value and counts as failed.",
        "",
        f"{passing} of {len(samples)} samples pass.",
    ]
    for name in ("res_err_mv", "ocm_mv"):
        values = [figures[name] for figures in samples.values() if figures is not None]
        if len(values) > 1:
            lines.append(f"``stage.{name}``: mean {np.mean(values):.2f} mV, standard deviation "
                         f"{np.std(values, ddof=1):.2f} mV, from {min(values):.2f} to {max(values):.2f} mV.")
    lines += ["", "The record was made by::", "", f"   {command}", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Sample"]
    lines += [f"     - {title}" for _, title, _ in RECORD_COLUMNS] + ["     - Pass"]
    for number, figures in samples.items():
        lines.append(f"   * - {number}")
        if figures is None:
            lines += ["     - no value"] + ["     -"] * (len(RECORD_COLUMNS) - 1) + ["     - no"]
            continue
        lines += [f"     - {form.format(figures[name])}" for name, _, form in RECORD_COLUMNS]
        lines.append("     - yes" if sample_passes(figures) else "     - no")
    return "\n".join(lines) + "\n", passing == len(samples)


# bench: the table that its deck writes and the conversion period
BENCHES = {"stage": ("stage", sequence.PERIOD_NS), "settle": ("settle", sequence.PERIOD_NS),
           "stage_half": ("stage", sequence.HALF_RATE_PERIOD_NS),
           "settle_half": ("settle", sequence.HALF_RATE_PERIOD_NS),
           "stage_gap": ("stage", sequence.PERIOD_NS)}
SCALES = {"": 1.0, "n": 1.0, "p": 1e-3}


def run_gap_ns():
    """The non-overlap gap that the run was given (SIGNOFF_TGAP, for example 0.3n), in ns."""
    text = os.environ.get("SIGNOFF_TGAP", "").strip().lower()
    number, scale = (text[:-1], text[-1]) if text[-1:] in SCALES and text[-1:] else (text, "")
    try:
        value = float(number) * SCALES[scale]
    except ValueError:
        raise MeasureError(f"SIGNOFF_TGAP '{text}' is not a gap such as 0.3n")
    if not 0 <= value < 5:
        raise MeasureError(f"SIGNOFF_TGAP '{text}' is outside 0 to 5 ns")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:
        return write_record(argv, sample_figures, report, "residue")
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: residue.py stage|settle|stage_half|settle_half|stage_gap|report", file=sys.stderr)
        return 2
    bench, period_ns = BENCHES[argv[0]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, f"{bench}.dat"))
        if argv[0] == "stage_gap":
            figures = stage_figures(table, period_ns, run_gap_ns())
        else:
            figures = (stage_figures if bench == "stage" else settle_figures)(table, period_ns)
    except MeasureError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
