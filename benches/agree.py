#!/usr/bin/env python3
"""Settling error of the stage model against the transistors, on the settle deck's sequence."""
import sys
from pathlib import Path

# the project root in place of benches/, whose select.py would hide the standard module
sys.path[0] = str(Path(__file__).resolve().parents[1])

import numpy as np

from benches import residue, sequence
from benches.table import MeasureError, read_columns
from model import decks, icarus, params

ROLES = ("up", "up_long", "down", "down_long")


def transistor_residues(table):
    """Residues (V) of the four judged settle conversions."""
    results = {r["role"]: r for r in residue.conversions(table, sequence.SETTLE)}
    for role in ROLES:
        if role not in results:
            raise MeasureError(f"settle: conversion {role} missing")
    return {role: results[role]["residue"] for role in ROLES}


def schedule(table):
    """Each settle cycle's inputs, references, and the OTA output and copy residue as p2 starts."""
    rows = []
    for cycle, times in zip(sequence.SETTLE, sequence.instants(sequence.SETTLE)):
        start = times.start + sequence.P2_RISE_NS
        rows.append([
            residue.at(table, "v(vinp)", times.sample), residue.at(table, "v(vinn)", times.sample),
            residue.at(table, "v(vrefp)", times.judge), residue.at(table, "v(vrefn)", times.judge),
            cycle.stretch,
            residue.at(table, "v(voutp)", start) - residue.at(table, "v(voutn)", start),
            residue.copy_voltage(table, "p", start) - residue.copy_voltage(table, "n", start),
        ])
    return rows


def model_residues(lines):
    residues = {}
    for line in lines:
        words = line.split()
        if words and words[0] == "residue":
            residues[int(words[1])] = float(words[2])
    if len(residues) != len(sequence.SETTLE):
        raise MeasureError(f"model printed {len(residues)} residues, expected {len(sequence.SETTLE)}")
    return {cycle.role: residues[k] for k, cycle in enumerate(sequence.SETTLE) if cycle.role}


def settling_errors(residues):
    """Signed settling errors (V) of both steps: normal p2 against the four-times-longer one."""
    return {"up": residues["up"] - residues["up_long"], "down": residues["down"] - residues["down_long"]}


def settled_levels(residues):
    return {"up": residues["up_long"], "down": residues["down_long"]}


def difference(model, transistor):
    """Larger of the two directions' |model - transistor|."""
    return max(abs(model[key] - transistor[key]) for key in ("up", "down"))


def main():
    try:
        corner = decks.Corner()
        capacitors = params.read_capacitors(corner.netlist)

        decks.run("settle", "benches/settle.sp", corner, ["settle.dat"])
        table = residue.read_table(corner.folder / "settle.dat")
        transistor_run = transistor_residues(table)

        values, sources, notes = decks.stage_parameters(corner, capacitors)
        values.update(mismatch=0, noise=0)
        sources.update(mismatch="off: the transistor run draws none", noise="off: devices are silent in transient")
        params.write_file(corner.folder / "stage.txt", values, sources)

        with open(corner.folder / "agree_schedule.txt", "w") as handle:
            for row in schedule(table):
                handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
        lines = icarus.run("agree_tb", [Path(__file__).resolve().parents[1] / "model" / "agree_tb.sv"],
                           corner.folder)
        model_run = model_residues(lines)
    except (MeasureError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    model, transistor = settling_errors(model_run), settling_errors(transistor_run)
    print(f"diff_mv = {1e3 * difference(model, transistor):.6g}")
    print(f"level_mv = {1e3 * difference(settled_levels(model_run), settled_levels(transistor_run)):.6g}")
    for side, errors in (("model", model), ("transistor", transistor)):
        for key in ("up", "down"):
            print(f"{side}_{key}_mv = {1e3 * errors[key]:.6g}")
    for side, run in (("model", model_run), ("transistor", transistor_run)):
        for key, level in settled_levels(run).items():
            print(f"{side}_{key}_level_v = {level:.9g}")
    static = notes["static"]
    for side in ("transistor", "model"):
        print(f"{side}_static_gain_pct = {100 * static[side]['gain']:.6g}")
        print(f"{side}_static_step_mv = {1e3 * static[side]['step']:.6g}")
        print(f"{side}_static_offset_mv = {1e3 * static[side]['offset']:.6g}")
    print(f"static_rms_uv = {1e6 * static['rms']:.6g}")
    for name in ("a0", "unity_hz", "pole2_hz", "slew_rise", "slew_fall", "tail_gain", "tail_tau", "copy_tau"):
        print(f"{name} = {values[name]:.6g}")
    print(f"tail_steps = {notes['tail_steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
