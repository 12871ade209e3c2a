"""Stage model parameters from the block decks and the netlist of one corner."""
import math
import re

import numpy as np

try:
    from benches import loopgain, trip
    from benches.table import MeasureError, read_columns, read_rows
except ImportError:
    import loopgain
    import trip
    from table import MeasureError, read_columns, read_rows

BOLTZMANN = 1.380649e-23

# every value the model needs, in the order of its parameter file
NAMES = ["a0", "unity_hz", "pole2_hz", "slew_rise", "slew_fall", "unit_c", "unit_area",
         "cf_p_units", "csa_p_units", "csb_p_units", "cf_n_units", "csa_n_units", "csb_n_units",
         "cp_p", "cp_n", "copy_tau", "tail_gain", "tail_tau", "trip_hi", "trip_lo", "vcmi",
         "reset_out", "temp_c", "mismatch", "noise", "static_gain", "static_step", "static_offset"]

# array nets of one side: feedback units and the two halves of Cs
GROUPS = {"cf": "bf", "csa": "ba", "csb": "bb"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 6.4u, 1.2e-15 or 10meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def subcircuits(text):
    """Lines of each subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = []
        elif key == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def plate(node):
    """Array net of a capacitor's lower plate, without the instance prefix of an extraction."""
    return re.sub(r"^(xmdac[._])", "", node.lower())


def array_capacitors(body):
    """Areas (um2) of the array's units by group and side, and other capacitance on the summing nodes."""
    units = {f"{group}_{side}": [] for group in GROUPS for side in "pn"}
    wiring = {"p": 0.0, "n": 0.0}
    for words in body:
        name = words[0].lower()
        if len(words) >= 4 and words[3].lower() == "cap_cmim" and name.startswith("x"):
            top, bottom = words[1].lower(), plate(words[2])
            settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            for group, net in GROUPS.items():
                for side in "pn":
                    if top == f"sum{side}" and bottom == f"{net}{side}":
                        if "w" not in settings or "l" not in settings:
                            raise MeasureError(f"{words[0]}: no w or l")
                        count = int(spice_number(settings.get("m", "1")))
                        area = spice_number(settings["w"]) * spice_number(settings["l"]) * 1e12
                        units[f"{group}_{side}"] += [area] * count
        elif name.startswith("c") and len(words) >= 4:
            nodes = {words[1].lower(), words[2].lower()}
            for side in "pn":
                if f"sum{side}" in nodes and nodes != {f"sum{side}"}:
                    wiring[side] += spice_number(words[3])
    return units, wiring


def read_capacitors(path):
    """The array of the drawn core (or of the mdac schematic) in a netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    cells = subcircuits(text)
    for cell in ("core", "mdac"):
        if cell in cells:
            units, wiring = array_capacitors(cells[cell])
            if any(units.values()):
                break
    else:
        raise MeasureError(f"{path}: no core or mdac subcircuit with array capacitors")
    for key, areas in units.items():
        if not areas:
            raise MeasureError(f"{path}: no {key} unit in the {cell} array")
    areas = {area for group in units.values() for area in group}
    if len(areas) != 1:
        raise MeasureError(f"{path}: array units of different areas {sorted(areas)}")
    return {"cell": cell, "units": {key: len(value) for key, value in units.items()},
            "unit_area": areas.pop(), "wiring_p": wiring["p"], "wiring_n": wiring["n"]}


# A margin of 90 deg or a little more (the Miller zero ahead of the crossing, for example with a
# Cf unit lost) has no two-pole form. The model then takes one pole at the crossing, with the
# second a hundred times above it. Beyond MARGIN_ONE_POLE_MAX the loop is not a Miller loop.
ONE_POLE_DEG = 0.6
ONE_POLE_FACTOR = 100.0
MARGIN_ONE_POLE_MAX = 110.0


def loop_figures(loop_path, ota_path):
    """DC gain, loop unity-gain frequency, second pole and feedback factor from the loop deck."""
    frequency, loop = loopgain.read_complex(loop_path)
    ota_frequency, ota = loopgain.read_complex(ota_path)
    if len(ota_frequency) != len(frequency) or np.any(ota_frequency != frequency):
        raise MeasureError("loop and OTA tables are on different frequencies")
    margin, crossing = loopgain.phase_margin(frequency, loop)
    if not 0 < margin < MARGIN_ONE_POLE_MAX:
        raise MeasureError(f"phase margin {margin:.1f} deg is outside what a two-pole loop can show")

    # two poles with the same crossing and margin: T = wu / (s (1 + s / p2))
    if margin < 90 - ONE_POLE_DEG:
        pole2 = crossing / math.tan(math.radians(90 - margin))
    else:
        pole2 = ONE_POLE_FACTOR * crossing
    unity = crossing * math.sqrt(1 + (crossing / pole2) ** 2)

    # Feedback factor a decade below the crossing, where the bench-only DC paths have no say
    # and the OTA is still well above its own dominant pole.
    k = int(np.argmin(np.abs(np.log10(frequency) - math.log10(crossing / 10))))
    beta = abs(loop[k] / ota[k])
    a0 = abs(ota[0])
    if not 0.05 < beta < 1:
        raise MeasureError(f"feedback factor {beta:.3f} out of range")
    return {"a0": a0, "unity_hz": unity, "pole2_hz": pole2, "beta": beta,
            "crossing_hz": crossing, "margin_deg": margin}


def slew_rates(table, windows):
    """Steepest rise and fall of the differential output, each inside its own window (s)."""
    time = table["time"]
    vdiff = table["v(voutp)"] - table["v(voutn)"]
    slope = np.gradient(vdiff, time)
    rates = {}
    for name, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few points in the {name} window")
        rates[name] = float(np.max(slope[inside]) if name == "slew_rise" else -np.min(slope[inside]))
        if rates[name] <= 0:
            raise MeasureError(f"{name}: the output does not move that way")
    return rates


def unit_capacitance(table, ramp_v_per_s):
    """One array unit, from the current that a voltage ramp drives into it."""
    current = np.median(np.abs(table["i(vunit)"][len(table["i(vunit)"]) // 2:]))
    value = current / ramp_v_per_s
    if not 10e-15 < value < 1e-12:
        raise MeasureError(f"unit capacitance {value:.3e} F out of range")
    return value


def trip_points(path):
    table = trip.read_table(path)
    high = trip.trip_point(table["vh"], trip.decisions(table["hp"], table["hn"]))
    low = trip.trip_point(table["vl"], trip.decisions(table["lp"], table["ln"]))
    return {"trip_hi": high, "trip_lo": low}


def input_capacitance(capacitors, unit_c, beta):
    """What the feedback factor leaves for the OTA input and the summing node's devices, per side."""
    units = capacitors["units"]
    cf = unit_c * (units["cf_p"] + units["cf_n"]) / 2
    cs = unit_c * (units["csa_p"] + units["csb_p"] + units["csa_n"] + units["csb_n"]) / 2
    wiring = (capacitors["wiring_p"] + capacitors["wiring_n"]) / 2
    return cf / beta - cf - cs - wiring


def write_file(path, values, sources, header="", trace=True):
    """Parameter file: one 'name value' a line, with where each value came from."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for line in header.splitlines():
            handle.write(f"# {line}".rstrip() + "\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
    if not trace:
        return
    with open(str(path) + ".trace", "w") as handle:
        for name in values:
            handle.write(f"{name}: {sources.get(name, 'default')}\n")


def read_file(path):
    values = {}
    for number, line in enumerate(open(path), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value'")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is {words[1]}")
        values[words[0]] = value
    return values


def copy_residue(table):
    """Differential voltage across the next stage's capacitors, charge-weighted, at every point."""
    sides = []
    for side in "pn":
        bottom = sum(weight * table[f"v(xnext.xmdac.{plate}{side})"]
                     for plate, weight in (("bf", 0.5), ("ba", 0.25), ("bb", 0.25)))
        sides.append(bottom - table[f"v(xnext.sum{side})"])
    return sides[0] - sides[1]


# tail fit window after p2 rises, ns: after the ringing, before the tail sinks into reltol
TAIL_WINDOW = (7.0, 15.0)
SLEW_WINDOW = 5.0
TAIL_SPAN_NS = 4.0
COPY_WINDOW = (0.3, 3.0)


class NoTail(MeasureError):
    """A step whose tail window holds no decaying one-sided tail."""


def tail_part(time, missing, role):
    """The longest stretch of the tail window in which the output approaches its end value from one side.

    An output that overshoots early in the window comes back from the far side, and its tail then
    has a negative gain. Late in the window a tail of a few microvolts can cross the end value,
    which itself drifts by that much until the judging instant, and that part is left out.
    """
    if len(time) < 10:
        raise MeasureError(f"{role}: too few points in the tail window")
    signs = np.sign(missing)
    edges = np.flatnonzero(np.diff(signs) != 0) + 1
    runs = [(begin, stop) for begin, stop in zip(np.r_[0, edges], np.r_[edges, len(time)]) if signs[begin] != 0]
    if not runs:
        raise NoTail(f"{role}: the output sits on its end value in the tail window")
    begin, stop = max(runs, key=lambda run: time[run[1] - 1] - time[run[0]])
    if stop - begin < 10 or time[stop - 1] - time[begin] < TAIL_SPAN_NS * 1e-9:
        raise NoTail(f"{role}: the output does not approach its end value from one side "
                     f"for {TAIL_SPAN_NS:g} ns of the tail window")
    return time[begin:stop], missing[begin:stop]


def tail_fit(time, missing, role):
    """Time constant and signed share of one step's slow tail."""
    part = tail_part(time, missing, role)
    slope, intercept = np.polyfit(part[0], np.log(np.abs(part[1])), 1)
    if slope >= 0:
        raise NoTail(f"{role}: the tail does not decay")
    return -1.0 / slope, math.copysign(math.exp(intercept), part[1][-1])


def step_figures(table, cycles, instants):
    """Slew rates, slow tail and the copy's lag from the step deck's two long phases."""
    time = table["time"]
    output = table["v(voutp)"] - table["v(voutn)"]
    copy = copy_residue(table)
    found = {}
    tails = []
    skipped = []
    steps = 0
    lags = []
    for cycle, times in zip(cycles, instants):
        if cycle.role not in ("up", "down"):
            continue
        rise = (times.start + 12.55) * 1e-9
        judge = times.judge * 1e-9
        name = "slew_rise" if cycle.role == "up" else "slew_fall"
        found.update(slew_rates({"time": time, "v(voutp)": table["v(voutp)"], "v(voutn)": table["v(voutn)"]},
                                {name: (rise, rise + SLEW_WINDOW * 1e-9)}))

        # slow tail: log of the distance to the end value, fitted over the window
        end = float(np.interp(judge, time, copy))
        start = float(np.interp(rise, time, output))
        step = end - start
        inside = (time >= rise + TAIL_WINDOW[0] * 1e-9) & (time <= rise + TAIL_WINDOW[1] * 1e-9)
        steps += 1
        try:
            tau, share = tail_fit(time[inside] - rise, (end - copy[inside]) * np.sign(step), cycle.role)
            tails.append((tau, share / abs(step)))
        except NoTail as reason:
            skipped.append(str(reason))

        # copy lag: copy' = (output - copy) / tau while the output still moves fast, since in
        # the tail the gap is microvolts
        early = (time >= rise + COPY_WINDOW[0] * 1e-9) & (time <= rise + COPY_WINDOW[1] * 1e-9)
        gap = (output - copy)[early]
        pull = np.gradient(copy, time)[early]
        lags.append(float(np.sum(gap * gap) / np.sum(gap * pull)))
    if steps != 2:
        raise MeasureError("step deck: up or down phase missing")
    found["copy_tau"] = sum(lags) / 2
    if not 0 < found["copy_tau"] < 5e-9:
        raise MeasureError(f"copy time constant {found['copy_tau']:.3g} s out of range")

    # A step without a decaying tail in the window adds none; the count and the reasons go into
    # the parameter trace and the bench's printout.
    found["tail_steps"] = len(tails)
    found["tail_skipped"] = "; ".join(skipped)
    if not tails:
        found["tail_tau"] = 0.0
        found["tail_gain"] = 0.0
        return found
    found["tail_tau"] = sum(t for t, _ in tails) / len(tails)
    if found["tail_tau"] <= found["copy_tau"]:
        raise MeasureError(f"tail time constant {found['tail_tau']:.3g} s not longer than the copy's")
    # the fit sees the tail through the copy's lag, which the model applies to the OTA output
    found["tail_gain"] = sum(g for _, g in tails) / 2 * (1 - found["copy_tau"] / found["tail_tau"])
    return found


def static_line(points):
    """Least-squares line of the settled residue's error over its ideal value and the code.

    Each point is (ideal, code, error) with ideal = 2 Vin - D Vref and error = residue - ideal.
    The error is taken as gain x ideal + step x code + offset, one line a code with a common
    slope. Returns the three and the rms of what the line leaves.
    """
    if len(points) < 4:
        raise MeasureError(f"{len(points)} settled points, at least 4 needed")
    codes = {code for _, code, _ in points}
    if codes != {-1, 0, 1}:
        raise MeasureError(f"settled points cover codes {sorted(codes)}, not -1, 0 and +1")
    ideal = np.array([p[0] for p in points], dtype=float)
    code = np.array([p[1] for p in points], dtype=float)
    error = np.array([p[2] for p in points], dtype=float)
    if not np.all(np.isfinite(ideal)) or not np.all(np.isfinite(error)):
        raise MeasureError("settled points hold a value that is not a number")
    if np.ptp(ideal) < 0.1:
        raise MeasureError("settled points span less than 0.1 V of residue")
    matrix = np.column_stack([ideal, code, np.ones_like(ideal)])
    (gain, step, offset), *_ = np.linalg.lstsq(matrix, error, rcond=None)
    left = error - matrix @ np.array([gain, step, offset])
    return {"gain": float(gain), "step": float(step), "offset": float(offset),
            "rms": float(np.sqrt(np.mean(left ** 2)))}


def stage_values(capacitors, unit_c, loop, step, vcmi, temp_c, static, trips=None):
    """The parameter file of one stage, and where each value came from."""
    units = capacitors["units"]
    cin = input_capacitance(capacitors, unit_c, loop["beta"])
    values = {
        "a0": loop["a0"], "unity_hz": loop["unity_hz"], "pole2_hz": loop["pole2_hz"],
        "slew_rise": step["slew_rise"], "slew_fall": step["slew_fall"],
        "tail_gain": step["tail_gain"], "tail_tau": step["tail_tau"], "copy_tau": step["copy_tau"],
        "unit_c": unit_c, "unit_area": capacitors["unit_area"],
        **{f"{key}_units": count for key, count in units.items()},
        "cp_p": capacitors["wiring_p"] + cin, "cp_n": capacitors["wiring_n"] + cin,
        "vcmi": vcmi, "temp_c": temp_c, "reset_out": 0.0,
        "static_gain": static["gain"], "static_step": static["step"], "static_offset": static["offset"],
    }
    sources = {
        "a0": "loop deck, |(oap - oan) / (sumn - sump)| at its lowest frequency",
        "unity_hz": (f"loop deck, {'two poles' if loop['margin_deg'] < 90 - ONE_POLE_DEG else 'one pole'} with its crossing "
                     f"{loop['crossing_hz'] / 1e6:.1f} MHz and margin {loop['margin_deg']:.1f} deg"),
        "pole2_hz": "loop deck, as unity_hz",
        "slew_rise": "step deck, steepest rise of voutp - voutn in the first 5 ns of the up step",
        "slew_fall": "step deck, steepest fall in the first 5 ns of the down step",
        "tail_gain": f"step deck, exponential fit {TAIL_WINDOW[0]:g} to {TAIL_WINDOW[1]:g} ns into the long p2 (its longest one-sided stretch), mean of both steps, "
                     f"{step['tail_steps']} of 2 fitted" + (f" ({step['tail_skipped']})" if step["tail_skipped"] else ""),
        "tail_tau": "step deck, as tail_gain",
        "copy_tau": f"step deck, next stage's capacitors against voutp {COPY_WINDOW[0]:g} to {COPY_WINDOW[1]:g} ns into p2",
        "unit_c": "unit deck, current of one array unit on a 10 V/us ramp",
        "unit_area": "netlist, w l of the array units",
        "cp_p": f"netlist wiring on sump plus {cin * 1e15:.2f} fF left by the loop deck's feedback factor {loop['beta']:.4f}",
        "cp_n": "netlist wiring on sumn plus the same share",
        "vcmi": "loop deck, summing-node level of its switched transient",
        "temp_c": "corner",
        "reset_out": "p1 reset: zero differential output (row p1_reset holds what is left within 5 mV)",
        "static_gain": f"static points of the step deck, transistors' settled-residue line minus the model's own "
                       f"({static['points']} points, {1e6 * static['rms']:.1f} uV rms left)",
        "static_step": "static points of the step deck, as static_gain",
        "static_offset": "static points of the step deck, as static_gain",
    }
    for key in units:
        sources[f"{key}_units"] = f"netlist, cap_cmim units of the {capacitors['cell']} array"
    if trips:
        values.update(trips)
        sources.update(trip_hi="trip deck", trip_lo="trip deck")
    return values, sources


def publish(source, target, run):
    """Copy a bench's parameter file to the product's, with its trace as the header."""
    values = read_file(source)
    trace_path = str(source) + ".trace"
    try:
        trace = open(trace_path).read().strip()
    except OSError as error:
        raise MeasureError(f"cannot read {trace_path}: {error}")
    header = (f"Stage model parameters, generated by {run}; rerun it rather than edit this file.\n"
              f"Sources of the values:\n{trace}")
    write_file(target, values, {}, header=header, trace=False)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 5 or sys.argv[1] != "publish":
        print("usage: python3 -m model.params publish SOURCE TARGET 'RUN'", file=sys.stderr)
        sys.exit(2)
    try:
        publish(*sys.argv[2:])
    except MeasureError as error:
        print(f"params: {error}", file=sys.stderr)
        sys.exit(1)
