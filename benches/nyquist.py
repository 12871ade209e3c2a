#!/usr/bin/env python3
"""Residue of the nyquist bench against the input at one fitted sampling instant."""
import os
import sys
import textwrap

import numpy as np

# Run as a script, Python puts benches/ first on the path, where select.py would shadow the
# standard library's select that matplotlib needs, so the project's root takes its place.
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path = [os.path.dirname(HERE)] + [p for p in sys.path if os.path.abspath(p or ".") != HERE]

from benches import residue, sequence
from benches.table import MeasureError, column

INPUTS = ("v(vinp_src)", "v(vinn_src)")

# The sampled value lags the source by the input network's RC (50 ohm and the switches into
# 500 fF a side) less the phase buffers' delay, 0.1 to 0.6 ns over the corners. A lag beyond 1 ns
# or a lead beyond 500 ps is taken as a broken stage, such as a residue that follows another
# edge or another conversion. The fit searches a much wider span so that such a stage shows up
# outside the range instead of at its edge.
DELAY_RANGE_PS = (-1000.0, 500.0)
SEARCH_PS = 5000.0
MIN_DECIDED = 12


def squared_errors(table, fitted, delays_ps):
    """Sum over the fitted conversions of (residue - (2 Vin - D Vref))^2, for each delay."""
    time = column(table, "time")
    vin = column(table, INPUTS[0]) - column(table, INPUTS[1])
    samples = np.array([r["sample_ns"] for r in fitted])[:, None] + 1e-3 * delays_ps[None, :]
    if samples.min() * 1e-9 < time[0] or samples.max() * 1e-9 > time[-1]:
        raise MeasureError("the delay search reaches outside the run")
    moved = np.interp(samples * 1e-9, time, vin)
    dac = np.array([r["code"] * r["vref"] for r in fitted])[:, None]
    residues = np.array([r["residue"] for r in fitted])[:, None]
    return np.sum((residues - (2 * moved - dac)) ** 2, axis=0)


def fit_delay(table, results):
    """Delay in ps after p1e falls that minimises the squared residue error of the decided conversions."""
    fitted = [r for r in results if len(r["codes"]) == 1]
    if len(fitted) < MIN_DECIDED:
        raise MeasureError(f"{len(fitted)} decided conversions, at least {MIN_DECIDED} needed for the fit")

    coarse = np.arange(-SEARCH_PS, SEARCH_PS + 0.5, 1.0)
    best = coarse[np.argmin(squared_errors(table, fitted, coarse))]
    fine = np.arange(best - 1.0, best + 1.0 + 1e-6, 0.01)
    delay = float(fine[np.argmin(squared_errors(table, fitted, fine))])

    if not DELAY_RANGE_PS[0] <= delay <= DELAY_RANGE_PS[1]:
        raise MeasureError(f"fitted delay {delay:.0f} ps lies outside {DELAY_RANGE_PS[0]:.0f} to "
                           f"{DELAY_RANGE_PS[1]:.0f} ps: the residue does not follow the sampled input")
    return delay


def nyquist_figures(table):
    cycles = sequence.NYQUIST
    at_edge = residue.conversions(table, cycles, inputs=INPUTS)
    if len(at_edge) != 16:
        raise MeasureError(f"{len(at_edge)} judged conversions, expected 16")
    delay = fit_delay(table, at_edge)
    results = residue.conversions(table, cycles, delay_ns=1e-3 * delay, inputs=INPUTS)
    return {
        "res_err_mv": 1e3 * max(r["error"] for r in results),
        "bad_codes": sum(r["bad"] for r in results),
        "delay_ps": delay,
    }


# Record of make nyquist

LIMIT_MV = 3.9
USAGE = """usage: nyquist.py                    figures of $SIGNOFF_DIR/nyquist.dat
       nyquist.py report DOC SOURCE OUT=CORNER,CORNER ...
       nyquist.py plot TABLE PNG"""


def run_figures(folder):
    """Figures that a run's post script printed, or the reason why there are none."""
    if not os.path.isdir(folder):
        return None, "no run folder"
    try:
        with open(os.path.join(folder, "post.log")) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError:
        return None, "no post.log, the simulation gave no table (see run.log)"
    figures = {}
    for line in lines:
        if line.startswith("nyquist:"):
            return None, line
        name, equals, value = line.partition(" = ")
        if equals and name in ("res_err_mv", "bad_codes", "delay_ps"):
            try:
                figures[name] = float(value)
            except ValueError:
                return None, f"unreadable figure: {line}"
    if len(figures) != 3:
        return None, "figures missing from post.log"
    return figures, ""


def report(runs, source):
    """doc/nyquist.rst from [(corner, figures or None, reason)], and whether every run met the rows."""
    met = [figures is not None and figures["res_err_mv"] <= LIMIT_MV and figures["bad_codes"] == 0
           for _, figures, _ in runs]
    paragraphs = [
        "The stage bench changes its input between conversions, so the input stands still while it is "
        "sampled. The nyquist bench drives a -1 dBFS differential sine (0.4456 V peak, 0.6 V common mode) "
        "at 17.5 MHz through the same 50 ohm sources, with the stage bench's phases, references, warm-up "
        "and next-stage copy (``benches/stage_fixture.spice``). The sine makes 7 cycles in the 16 judged "
        "conversions, so the samples fall at 16 distinct phases, a quarter step off the zero crossings, "
        "and every code is visited. The input moves by up to 49 mV/ns at the sampling edge.",

        "Each residue, the differential voltage on the copy's capacitors when p2e falls, is judged "
        "against 2 Vin - D Vref. Vin is read at the sine's source, ahead of the 50 ohm, at p1e falling "
        "plus one delay that a least-squares fit over the run chooses. A pure delay of the sampling "
        "network is then no error, while a gain error stays visible because for a sine it lies in "
        "quadrature with a delay. The fit searches +/-5 ns, and the run fails when the best delay lies "
        f"outside {DELAY_RANGE_PS[0]:.0f} to {DELAY_RANGE_PS[1]:.0f} ps, so that a broken stage cannot "
        "hide behind a large delay. D comes from dh and dl, Vref from the reference pins during p2, and "
        "``nyquist.bad_codes`` counts decisions outside the trip windows for Vin at the fitted instant.",

        "CI holds ``nyquist.res_err_mv`` to at most 3.9 mV and ``nyquist.bad_codes`` to zero at tt, "
        "ss_cold and ff_cold. ``make nyquist`` runs the four locked corners and the crossings of "
        "``crossings/cromdac.toml``, which ``crossings/README.md`` lists (its ss_cold is the locked one "
        "and runs once). Every figure below comes from transistors, with ota, cmfb and mdac from the "
        "drawn core's C-only extraction and the other leaves from their schematics. The plot mode of "
        "``benches/nyquist.py`` draws one run's input, outputs, copy residue and output common mode "
        "from its ``nyquist.dat``.",

        f"{sum(met)} of {len(runs)} runs meet both rows. A run that gave no figure is listed with the "
        "reason, and the causes of the misses are in doc/failures/. The runs below were made by "
        f"``make nyquist`` on {source}, whose commands are in the Makefile.",
    ]
    lines = ["Sine input near Nyquist", "=======================", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 96, break_on_hyphens=False) + [""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - res_err_mv",
        "     - bad_codes",
        "     - delay_ps",
        "     - Rows met",
    ]
    for (corner, figures, reason), ok in zip(runs, met):
        if figures is None:
            cells = ["no value", "no value", "no value", f"no ({reason})"]
        else:
            cells = [f"{figures['res_err_mv']:.2f}", f"{figures['bad_codes']:.0f}",
                     f"{figures['delay_ps']:.1f}", "yes" if ok else "no"]
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n", all(met)


def report_main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    runs = []
    for spec in argv[2:]:
        out, equals, corners = spec.partition("=")
        if not equals or not corners:
            print(f"nyquist: {spec}: expected OUT=CORNER,CORNER", file=sys.stderr)
            return 2
        for corner in corners.split(","):
            figures, reason = run_figures(os.path.join(out, "spec", "nyquist", corner))
            runs.append((corner, figures, reason))
    text, passed = report(runs, argv[1])
    with open(argv[0], "w") as handle:
        handle.write(text)
    for corner, figures, reason in runs:
        print(f"{corner}: {figures if figures is not None else reason}")
    return 0 if passed else 1


# Plot of one run

def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = column(table, "time") * 1e9
    vin = column(table, INPUTS[0]) - column(table, INPUTS[1])
    pins = column(table, "v(vinp)") - column(table, "v(vinn)")
    outp, outn = column(table, "v(voutp)"), column(table, "v(voutn)")
    sides = {side: sum(weight * column(table, f"v(xnext.xmdac.{plate}{side})")
                       for plate, weight in residue.BOTTOM_WEIGHTS.items()) - column(table, f"v(xnext.sum{side})")
             for side in "pn"}
    copy = sides["p"] - sides["n"]
    spans = sequence.instants(sequence.NYQUIST)
    first = spans[len(sequence.WARMUP)]
    windows = [("whole run", 0.0, spans[-1].end), ("reset and first conversion", 0.0, 25.0),
               ("first judged p1 to p2", first.sample - 2.0, first.sample + 4.0),
               ("first judged p2", first.start + sequence.P2_RISE_NS - 0.5, first.start + sequence.P2_RISE_NS + 3.0)]
    figure, axes = plt.subplots(4, len(windows), figsize=(16, 10), sharex="col")
    for column_index, (title, start, stop) in enumerate(windows):
        keep = (time >= start) & (time <= stop)
        t = time[keep]
        top = axes[0][column_index]
        top.plot(t, vin[keep], label="source")
        top.plot(t, pins[keep], label="pins")
        top.set_title(title)
        axes[1][column_index].plot(t, outp[keep], label="voutp")
        axes[1][column_index].plot(t, outn[keep], label="voutn")
        axes[2][column_index].plot(t, copy[keep], label="copy")
        axes[3][column_index].plot(t, 1e3 * ((outp + outn)[keep] / 2 - 0.6), label="output CM - 0.6 V")
        for span in spans:
            for row in axes[:, column_index]:
                if start <= span.sample <= stop:
                    row.axvline(span.sample, color="grey", lw=0.5)
                if start <= span.judge <= stop:
                    row.axvline(span.judge, color="red", lw=0.5)
    for row, label in zip(axes[:, 0], ["Vin (V)", "outputs (V)", "copy residue (V)", "CM (mV)"]):
        row.set_ylabel(label)
    for row in axes[:, 0]:
        row.legend(fontsize=7)
    for cell in axes[-1]:
        cell.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:
        return report_main(argv[1:])
    if argv[:1] == ["plot"]:
        if len(argv) != 3:
            print(USAGE, file=sys.stderr)
            return 2
        try:
            plot(residue.read_table(argv[1]), argv[2])
        except MeasureError as error:
            print(f"nyquist: {error}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print(USAGE, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = residue.read_table(os.path.join(folder, "nyquist.dat"))
        figures = nyquist_figures(table)
    except MeasureError as error:
        print(f"nyquist: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
