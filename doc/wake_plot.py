#!/usr/bin/env python3
"""Plot of a wake bench run: phases and pd, bias, cmc and the output common mode."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import wake  # noqa: E402
from benches.table import MeasureError, column  # noqa: E402


def plot(table, title, out):
    time = 1e9 * column(table, "time")
    fall = wake.pd_fall_ns(table)
    if fall is None:
        raise MeasureError("pd never falls")
    instants, offsets = wake.common_mode_samples(table, fall)
    v = lambda name: column(table, name)

    figure = plt.figure(figsize=(6.0, 8.0), dpi=100)
    grid = figure.add_gridspec(5, 1, height_ratios=[1.2, 1.2, 1, 1, 1])
    zoom = figure.add_subplot(grid[0])
    axes = [figure.add_subplot(grid[k]) for k in range(1, 5)]
    for axis in axes[1:]:
        axis.sharex(axes[0])

    # pd and phases, each offset by 1.5 V, around the fall of pd and over the whole run
    for axis, span in ((zoom, (fall - 30, fall + 60)), (axes[0], None)):
        for k, name in enumerate(("v(pd)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.clkc)", "v(xdut.bsp)")):
            axis.plot(time, v(name) + 1.5 * (4 - k), lw=0.6, label=name[2:-1].replace("xdut.", ""))
        axis.set_yticks([])
        if span:
            axis.set_xlim(*span)
    zoom.legend(loc="upper left", fontsize=6, ncol=5)
    zoom.set_title(title, fontsize=8)

    axes[1].plot(time, 1e3 * v("v(xdut.xbias.nr)"), lw=0.8, label="nr (core resistor)")
    axes[1].set_ylabel("mV", fontsize=7)
    axes[1].legend(loc="lower right", fontsize=6)

    for name in ("v(xdut.cmc)", "v(xdut.vcmb)", "v(xdut.vcmi)"):
        axes[2].plot(time, v(name), lw=0.8, label=name[2:-1].replace("xdut.", ""))
    axes[2].set_ylabel("V", fontsize=7)
    axes[2].legend(loc="lower right", fontsize=6, ncol=3)

    common = (v("v(voutp)") + v("v(voutn)")) / 2 - v("v(vcm)")
    axes[3].plot(time, 1e3 * common, lw=0.5, color="0.6", label="output common mode")
    axes[3].plot(instants, 1e3 * offsets, ".", ms=3, label="at the end of p2")
    axes[3].set_ylim(-100, 100)
    axes[3].set_ylabel("mV from VCM", fontsize=7)
    axes[3].set_xlabel("time (ns)", fontsize=7)
    axes[3].legend(loc="lower right", fontsize=6)

    for axis in [zoom] + axes:
        axis.axvline(fall, color="k", lw=0.5, ls=":")
        axis.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: wake_plot.py WAKE.DAT TITLE OUT.png", file=sys.stderr)
        return 2
    try:
        plot(wake.read_table(argv[0]), argv[1], argv[2])
    except MeasureError as error:
        print(f"wake_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
