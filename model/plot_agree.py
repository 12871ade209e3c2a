#!/usr/bin/env python3
"""Residue through p2, model against transistors, from agree run folders: plot_agree.py OUT.png DIR..."""
import sys
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parents[1])

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import residue, sequence


def model_waves(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    return {int(k): data[data["cycle"] == k] for k in np.unique(data["cycle"])}


def main(argv):
    target, folders = argv[0], [Path(folder) for folder in argv[1:]]
    figure, axes = plt.subplots(2, len(folders), figsize=(7 * len(folders), 8), squeeze=False)
    for column, folder in enumerate(folders):
        table = residue.read_table(folder / "settle.dat")
        waves = model_waves(folder / "agree_model_wave.csv")
        time = table["time"] * 1e9
        for k, (cycle, times) in enumerate(zip(sequence.SETTLE, sequence.instants(sequence.SETTLE))):
            if cycle.role not in ("up", "down"):
                continue
            rise = times.start + sequence.P2_RISE_NS + sequence.EDGE_NS / 2
            inside = (time >= rise - 0.5) & (time <= times.judge + 0.2)
            copy = np.array([residue.copy_voltage(table, "p", t) - residue.copy_voltage(table, "n", t)
                             for t in time[inside]])
            output = (table["v(voutp)"] - table["v(voutn)"])[inside]
            model = waves[k]
            final = copy[-1]
            axes[0][column].plot(time[inside] - rise, output, label=f"{cycle.role}: OTA output, transistors")
            axes[0][column].plot(time[inside] - rise, copy, label=f"{cycle.role}: next stage, transistors")
            axes[0][column].plot(model["time_ns"], model["copy_v"], "--", label=f"{cycle.role}: next stage, model")
            axes[1][column].plot(time[inside] - rise, 1e3 * (copy - final), label=f"{cycle.role}: transistors")
            axes[1][column].plot(model["time_ns"], 1e3 * (model["copy_v"] - model["copy_v"][-1]), "--",
                                 label=f"{cycle.role}: model")
        axes[0][column].set_title(f"{folder.name}: residue through p2")
        axes[1][column].set_title("distance to the value at p2e falling")
        axes[1][column].set_ylim(-10, 10)
        for row in (0, 1):
            axes[row][column].set_xlabel("time after p2 rises (ns)")
            axes[row][column].grid(True)
            axes[row][column].legend(fontsize=7)
        axes[0][column].set_ylabel("V")
        axes[1][column].set_ylabel("mV")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:])
