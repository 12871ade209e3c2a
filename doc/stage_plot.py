#!/usr/bin/env python3
"""Plot of a stage bench run: input, outputs, copy residue, common mode, and the first ns of p2."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import residue, sequence  # noqa: E402
from benches.table import MeasureError, column  # noqa: E402

PERIODS = {"stage": sequence.PERIOD_NS, "stage_half": sequence.HALF_RATE_PERIOD_NS}


def copy_residue(table):
    sides = {side: sum(weight * column(table, f"v(xnext.xmdac.{plate}{side})")
                       for plate, weight in residue.BOTTOM_WEIGHTS.items()) - column(table, f"v(xnext.sum{side})")
             for side in "pn"}
    return sides["p"] - sides["n"]


def plot(table, bench, title, out):
    period = PERIODS[bench]
    moments = sequence.instants(sequence.STAGE, period)
    time = 1e9 * column(table, "time")
    if time[-1] < moments[-1].end * (1 - 1e-6):
        raise MeasureError(f"run ends at {time[-1]:.1f} ns, before {moments[-1].end:g} ns")
    v = lambda name: column(table, name)
    vin = v("v(vinp)") - v("v(vinn)")
    out_diff = v("v(voutp)") - v("v(voutn)")
    common = (v("v(voutp)") + v("v(voutn)")) / 2 - v("v(vcm_src)")

    figure, axes = plt.subplots(5, 1, figsize=(6.0, 8.5), dpi=100)
    axes[0].plot(time, vin, lw=0.6, label="vin (pins)")
    axes[0].plot(time, out_diff, lw=0.6, label="voutp - voutn")
    axes[0].plot(time, copy_residue(table), lw=0.6, label="copy residue")
    axes[0].set_ylabel("V", fontsize=7)
    axes[0].legend(loc="upper right", fontsize=6, ncol=3)
    axes[0].set_title(title, fontsize=8)

    axes[1].plot(time, v("v(voutp)"), lw=0.6, label="voutp")
    axes[1].plot(time, v("v(voutn)"), lw=0.6, label="voutn")
    axes[1].plot(time, v("v(xdut.cmc)"), lw=0.6, label="cmc")
    axes[1].plot(time, v("v(xdut.vcmb)"), lw=0.6, label="vcmb")
    axes[1].set_ylabel("V", fontsize=7)
    axes[1].legend(loc="upper right", fontsize=6, ncol=4)

    judged = [m for m, c in zip(moments, sequence.STAGE) if c.role]
    ends = np.array([m.judge for m in judged])
    axes[2].plot(time, 1e3 * common, lw=0.5, color="0.6", label="output common mode")
    axes[2].plot(ends, 1e3 * np.interp(ends, time, common), ".", ms=4, label="at the end of p2")
    axes[2].set_ylim(-60, 60)
    axes[2].set_ylabel("mV from VCM", fontsize=7)
    axes[2].legend(loc="upper right", fontsize=6)

    supply = -v("i(vsup)") * 1e3
    axes[3].plot(time, supply, lw=0.4, label="supply current")
    axes[3].set_ylabel("mA", fontsize=7)
    axes[3].legend(loc="upper right", fontsize=6)

    # the first judged full-scale p2: edges and the start of the output's move
    first = judged[0]
    edges = sequence.timing(period)
    start = first.start + edges.p2_rise
    for name in ("v(voutp)", "v(voutn)"):
        axes[4].plot(time, v(name), lw=0.8, label=name[2:-1])
    axes[4].plot(time, v("v(vrefp)"), lw=0.6, label="vrefp")
    axes[4].plot(time, v("v(vrefn)"), lw=0.6, label="vrefn")
    axes[4].set_xlim(start - 1, start + 6)
    axes[4].set_ylabel("V", fontsize=7)
    axes[4].set_xlabel("time (ns); bottom: the first judged p2", fontsize=7)
    axes[4].legend(loc="upper right", fontsize=6, ncol=4)

    for axis in axes:
        axis.tick_params(labelsize=6)
    for axis in axes[:4]:
        axis.axvline(moments[len(sequence.WARMUP)].start, color="k", lw=0.5, ls=":")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4 or argv[1] not in PERIODS:
        print("usage: stage_plot.py STAGE.DAT stage|stage_half TITLE OUT.png", file=sys.stderr)
        return 2
    try:
        plot(residue.read_table(argv[0]), argv[1], argv[2], argv[3])
    except (MeasureError, OSError, ValueError) as error:
        print(f"stage_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
