#!/usr/bin/env python3
"""SNDR and SFDR of the modelled converter: six model stages, a 2-bit flash and the correction
adder, on a coherent -1 dBFS sine, with the first stage's parameters from this corner's decks."""
import math
import sys
from pathlib import Path

# the project root in place of benches/, whose select.py would hide the standard module
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import numpy as np

from benches.table import MeasureError
from model import decks, icarus, params
from tester import spectrum

RATE = 40e6
LENGTH = 4096
# near Nyquist, so that successive samples differ most and the next stage's capacitors carry the
# most from one residue into the next
FREQUENCY = 19.9e6
FULL_SCALE = 0.5          # V, differential peak: Vref
LEVEL_DBFS = -1.0
CODES = 256
# stage 2 to 6 share stage 1's parameters and draw their own mismatch and noise with seeds 2 to 6
SOURCES = ["cromdac_adc_tb.sv", "cromdac_correction.sv"]


def sine(length=LENGTH, frequency=FREQUENCY, rate=RATE, level_dbfs=LEVEL_DBFS):
    """Differential input record and its number of cycles."""
    cycles = spectrum.pick_cycles(length, frequency, rate)
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    phase = 2 * math.pi * cycles * np.arange(length) / length
    return amplitude * np.sin(phase + 0.3), cycles


def read_codes(path, length):
    """Codes that the testbench wrote as 'sample code' lines, in sample order."""
    codes = {}
    for number, line in enumerate(open(path), start=1):
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'sample code'")
        try:
            sample, code = int(words[0]), int(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not two whole numbers")
        if not 0 <= code < CODES:
            raise MeasureError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        if sample in codes:
            raise MeasureError(f"{path}:{number}: sample {sample} written twice")
        codes[sample] = code
    if sorted(codes) != list(range(length)):
        raise MeasureError(f"{path}: {len(codes)} codes for {length} samples")
    return np.array([codes[k] for k in range(length)])


def convert(folder, record, stage_file, later_file):
    """Run the modelled converter on a record (V, differential) in folder; returns the codes."""
    folder = Path(folder)
    for name, source in (("stage1.txt", stage_file), ("later.txt", later_file)):
        if Path(source).resolve() != (folder / name).resolve():
            (folder / name).write_text(Path(source).read_text())
    with open(folder / "adc_input.txt", "w") as handle:
        for value in record:
            handle.write(f"{value:.9f}\n")
    icarus.run("cromdac_adc_tb", [ROOT / "model" / name for name in SOURCES], folder)
    return read_codes(folder / "adc_codes.txt", len(record))


def write_output(path, record, codes):
    with open(path, "w") as handle:
        handle.write("sample,vin_v,code\n")
        for k, (value, code) in enumerate(zip(record, codes)):
            handle.write(f"{k},{value:.9f},{code}\n")


def main():
    try:
        corner = decks.Corner()
        capacitors = params.read_capacitors(corner.netlist)
        values, sources, notes = decks.stage_parameters(corner, capacitors, trips=True)
        values.update(mismatch=1, noise=1)
        sources.update(mismatch="on: the kit's cap_cmim matching, seed 1 in stage 1",
                       noise=f"on: sampled kT/C at {corner.temp:g} C")
        params.write_file(corner.folder / "stage1.txt", values, sources)
        params.write_file(corner.folder / "later.txt", values,
                          {name: "stage 1's value, own seed" for name in values})

        record, cycles = sine()
        codes = convert(corner.folder, record, corner.folder / "stage1.txt", corner.folder / "later.txt")
        write_output(corner.folder / "adc_output.csv", record, codes)
        found = spectrum.analyse(codes, cycles)
    except (MeasureError, spectrum.SpectrumError, OSError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {found.sndr_db:.6g}")
    print(f"sfdr_db = {found.sfdr_db:.6g}")
    print(f"snr_db = {found.snr_db:.6g}")
    print(f"thd_db = {found.thd_db:.6g}")
    print(f"enob = {found.enob:.6g}")
    print(f"level_dbfs = {found.dbfs(CODES / 2 * 1.0):.6g}")
    print(f"cycles = {cycles}")
    for name in ("a0", "unity_hz", "slew_rise", "slew_fall", "trip_hi", "trip_lo", "cp_p", "cp_n"):
        print(f"{name} = {values[name]:.6g}")
    print(f"tail_steps = {notes['tail_steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
