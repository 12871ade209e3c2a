"""Block decks of the model commands, run through ngspice at the command's corner."""
import os
import re
import subprocess
from pathlib import Path

from benches import residue, sequence
from benches.table import MeasureError, read_columns
from model import icarus, params

ROOT = Path(__file__).resolve().parents[1]

# Step deck: the copy holds -0.5 V before the step up, as in the settle deck. Six settled points
# follow, two a code at residues of either sign, none within 75 mV of a threshold.
STATIC_INPUTS = [0.05, -0.05, 0.2, 0.45, -0.2, -0.45]
STEP = [sequence.Cycle(0.0), sequence.Cycle(-0.5),
        sequence.Cycle(0.5, stretch=2, role="up"), sequence.Cycle(-0.5, stretch=2, role="down")] + [
        sequence.Cycle(vin, stretch=2, role="static") for vin in STATIC_INPUTS]
# the model's own settled line: four times the normal p2, from a zero output
MODEL_STRETCH = 4

# Without the trip deck the model takes the ladder's nominal taps. Only the agree bench runs so,
# and none of its inputs lies within 0.3 V of a threshold.
NOMINAL_TRIPS = {"trip_hi": 0.125, "trip_lo": -0.125}
NOMINAL_SOURCE = "ladder taps, nominal (no trip deck in this bench)"

# log lines after which a run's results are worthless
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)


class Corner:
    """The command's corner, from the environment that signoff sets."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.name = environ["SIGNOFF_CORNER"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"corner environment incomplete: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} missing")


def deck_text(source, corner):
    """A bench deck with the corner's header and netlist in front and one ngspice thread."""
    lines = (ROOT / source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        body.append(line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    return "\n".join([f"{lines[0]} ({corner.name})", f".include {corner.header}",
                      f".include {corner.netlist}", *body, ".end", ""])


def run(name, source, corner, outputs):
    """Run one deck in the corner's folder; every file in outputs must come out of it."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(deck_text(source, corner))
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}); see {log}")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise MeasureError(f"{name}: ngspice wrote no {output}; see {log}")
    return text


def printed(text, name):
    """A value that a deck echoes as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{name} not printed")
    return float(found[-1])


def write_step_sources(corner, unit_area_um2):
    side = f"{unit_area_um2 ** 0.5:.6g}u"
    text = sequence.spice_sources(STEP, "model step deck sources")
    text += f".param unit_w={side} unit_l={side}\n"
    (corner.folder / "model_step_sources.spice").write_text(text)


def transistor_points(table):
    """(ideal, code, error, vinp, vinn, vrefp, vrefn) of the step deck's settled points."""
    points = []
    found = residue.conversions(table, STEP)
    instants = [times for cycle, times in zip(STEP, sequence.instants(STEP)) if cycle.role]
    for result, times in zip(found, instants):
        if result["role"] != "static":
            continue
        if result["bad"]:
            raise MeasureError(f"step deck: undecided or wrong code at {result['vin']:.3f} V")
        ideal = 2 * result["vin"] - result["code"] * result["vref"]
        pins = [residue.at(table, name, times.sample) for name in ("v(vinp)", "v(vinn)")]
        pins += [residue.at(table, name, times.judge) for name in ("v(vrefp)", "v(vrefn)")]
        points.append((ideal, result["code"], result["residue"] - ideal, *pins))
    if len(points) != len(STATIC_INPUTS):
        raise MeasureError(f"step deck: {len(points)} settled points, expected {len(STATIC_INPUTS)}")
    return points


def model_points(folder, values, points):
    """The same points through the model with no static terms, mismatch or noise."""
    folder.mkdir(exist_ok=True)
    bare = {**values, "static_gain": 0.0, "static_step": 0.0, "static_offset": 0.0, "mismatch": 0, "noise": 0}
    params.write_file(folder / "stage.txt", bare, {})
    with open(folder / "agree_schedule.txt", "w") as handle:
        for point in points:
            handle.write(" ".join(f"{value:.9g}" for value in point[3:]) + f" {MODEL_STRETCH} 0 0\n")
    lines = icarus.run("agree_tb", [ROOT / "model" / "agree_tb.sv"], folder)
    residues = [float(line.split()[2]) for line in lines if line.startswith("residue ")]
    if len(residues) != len(points):
        raise MeasureError(f"model printed {len(residues)} settled points, expected {len(points)}")
    return [(ideal, code, value - ideal) for (ideal, code, *_), value in zip(points, residues)]


def static_terms(folder, values, points):
    """What the transistors' settled line has beyond the model's own charge equations."""
    transistor = params.static_line([point[:3] for point in points])
    model = params.static_line(model_points(folder, values, points))
    return {"gain": transistor["gain"] - model["gain"], "step": transistor["step"] - model["step"],
            "offset": transistor["offset"] - model["offset"], "rms": transistor["rms"],
            "points": len(points), "transistor": transistor, "model": model}


def stage_parameters(corner, capacitors, trips=False):
    """Loop, step and unit decks at this corner, and the trip deck when asked, into the model's
    values, their sources, and figures worth printing beside them."""
    text = run("loop", "benches/loop.sp", corner, ["loop_dm.dat", "loop_ota.dat"])
    loop = params.loop_figures(corner.folder / "loop_dm.dat", corner.folder / "loop_ota.dat")
    vcmi = (printed(text, "level_sump") + printed(text, "level_sumn")) / 2

    write_step_sources(corner, capacitors["unit_area"])
    run("model_step", "benches/model_step.sp", corner, ["model_step.dat"])
    table = read_columns(corner.folder / "model_step.dat", first="time", ordered=True)
    step = params.step_figures(table, STEP, sequence.instants(STEP))
    points = transistor_points(table)
    run("model_unit", "benches/model_unit.sp", corner, ["model_unit.dat"])
    unit_c = params.unit_capacitance(read_columns(corner.folder / "model_unit.dat", first="time", ordered=True), 1e7)

    found = None
    if trips:
        run("trip", "benches/trip.sp", corner, ["trip.dat"])
        found = params.trip_points(corner.folder / "trip.dat")
    # the static terms start at zero, then take the difference of the two settled lines
    zero = {"gain": 0.0, "step": 0.0, "offset": 0.0, "rms": 0.0, "points": 0}
    values, _ = params.stage_values(capacitors, unit_c, loop, step, vcmi, corner.temp, zero, found or NOMINAL_TRIPS)
    static = static_terms(corner.folder / "static_model", values, points)
    values, sources = params.stage_values(capacitors, unit_c, loop, step, vcmi, corner.temp, static,
                                          found or NOMINAL_TRIPS)
    if not found:
        sources.update(trip_hi=NOMINAL_SOURCE, trip_lo=NOMINAL_SOURCE)
    return values, sources, {"tail_steps": step["tail_steps"], "static": static}
