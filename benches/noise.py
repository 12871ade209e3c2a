#!/usr/bin/env python3
"""Input-referred noise of the stage from the noise bench's two .noise spectra."""
import argparse
import math
import os
import sys

import numpy as np

try:
    from benches.table import MeasureError, read_rows
except ImportError:
    from table import MeasureError, read_rows

# noise_p2.dat is output noise of the stage in p2; noise_p1.dat is already at the input
STAGE_GAIN = 2.0


def read_density(path):
    names, data = read_rows(path)
    if len(names) != 2 or names[0] != "frequency":
        raise MeasureError(f"{path}: expected 'frequency density' columns, got {names}")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency not positive and increasing")
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, density


def integrated_power(frequency, density):
    """Integral of density^2 over frequency, trapezoids in log f (exact for a power law step)."""
    log_frequency = np.log(frequency)
    integrand = density ** 2 * frequency
    return float(np.sum(np.diff(log_frequency) * (integrand[1:] + integrand[:-1]) / 2))


def input_noise_uv(amplifier, sampled):
    amplifier_power = integrated_power(*amplifier) / STAGE_GAIN ** 2
    sampled_power = integrated_power(*sampled)
    return (math.sqrt(amplifier_power + sampled_power) * 1e6,
            math.sqrt(amplifier_power) * 1e6,
            math.sqrt(sampled_power) * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--amplifier", default="noise_p2.dat")
    parser.add_argument("--sampled", default="noise_p1.dat")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        amplifier = read_density(os.path.join(folder, args.amplifier))
        sampled = read_density(os.path.join(folder, args.sampled))
        total, amplifier_uv, sampled_uv = input_noise_uv(amplifier, sampled)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"amplifier_uv = {amplifier_uv:.6g}")
    print(f"sampled_uv = {sampled_uv:.6g}")
    print(f"vin_uv = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
