"""SNDR, SNR, THD and SFDR of a coherently sampled sine record."""
import math
from dataclasses import dataclass

import numpy as np

MIN_LENGTH = 4096

# distortion is the 2nd to the 9th harmonic, each folded into the first Nyquist zone
HARMONICS = 9

# The bins on either side of the tone that show leakage, and how far above the mean noise bin
# they may stand before the record counts as not coherent. A coherent record leaves noise there,
# whose sum over four bins never comes near this.
SKIRT = 2
SKIRT_FACTOR = 100.0


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    length: int
    cycles: int
    amplitude: float
    signal_power: float
    noise_power: float
    distortion_power: float
    harmonic_bins: tuple
    spur_bin: int
    spur_power: float
    power: np.ndarray

    @property
    def signal_bin(self):
        return self.cycles

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal_power / (self.noise_power + self.distortion_power))

    @property
    def snr_db(self):
        return 10 * math.log10(self.signal_power / self.noise_power)

    @property
    def thd_db(self):
        return 10 * math.log10(self.distortion_power / self.signal_power)

    @property
    def sfdr_db(self):
        return 10 * math.log10(self.signal_power / self.spur_power)

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02

    def dbfs(self, full_scale):
        """Tone amplitude in dB against a full-scale peak amplitude."""
        return 20 * math.log10(self.amplitude / full_scale)


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def pick_cycles(length, frequency, rate):
    """The prime number of cycles nearest to frequency / rate * length, coprime with length."""
    if length < MIN_LENGTH:
        raise SpectrumError(f"record of {length} samples is shorter than {MIN_LENGTH}")
    if not 0 < frequency < rate / 2:
        raise SpectrumError(f"tone at {frequency:g} Hz is not inside the first Nyquist zone of {rate:g} Hz")
    target = frequency / rate * length
    limit = (length - 1) // 2
    for distance in range(limit + 1):
        found = [number for number in (round(target) - distance, round(target) + distance)
                 if 2 <= number <= limit and is_prime(number) and length % number]
        if found:
            return min(found, key=lambda number: abs(number - target))
    raise SpectrumError(f"no prime number of cycles fits {length} samples")


def as_record(record):
    try:
        samples = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("record is not numeric")
    if samples.ndim != 1:
        raise SpectrumError(f"record has {samples.ndim} dimensions, not one")
    if len(samples) < MIN_LENGTH:
        raise SpectrumError(f"record of {len(samples)} samples is shorter than {MIN_LENGTH}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError(f"record holds {np.count_nonzero(~np.isfinite(samples))} samples that are not finite")
    if np.ptp(samples) == 0:
        raise SpectrumError("record is constant")
    return samples


def folded(harmonic, cycles, length):
    position = (harmonic * cycles) % length
    return min(position, length - position)


def analyse(record, cycles, harmonics=HARMONICS):
    """Spectrum figures of a record that holds exactly `cycles` periods of a sine, without a window.

    Bin 0 (DC) is left out of every figure. The tone is bin `cycles`. Distortion is the power in
    the bins of harmonics 2 to `harmonics`, folded, each bin counted once. Noise is every other
    bin up to and including Nyquist. The largest spur may be any bin but DC and the tone.
    """
    samples = as_record(record)
    length = len(samples)
    try:
        whole = not isinstance(cycles, (bool, str)) and int(cycles) == cycles
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise SpectrumError(f"cycles must be a whole number, not {cycles!r}")
    cycles = int(cycles)
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles do not fit below Nyquist in {length} samples")
    if math.gcd(cycles, length) != 1:
        raise SpectrumError(f"{cycles} cycles and {length} samples are not coprime")

    # one-sided power per bin, as the mean square of a sine in that bin
    spectrum = np.fft.rfft(samples) / length
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2

    harmonic_bins = tuple(sorted({folded(k, cycles, length) for k in range(2, harmonics + 1)}))
    signal_power = float(power[cycles])
    noise_mask = np.ones(len(power), dtype=bool)
    noise_mask[[0, cycles, *harmonic_bins]] = False
    noise_power = float(power[noise_mask].sum())
    distortion_power = float(power[list(harmonic_bins)].sum())

    # tone in its own bin
    others = power.copy()
    others[[0, cycles]] = 0
    spur_bin = int(np.argmax(others))
    if others[spur_bin] >= signal_power:
        raise SpectrumError(f"bin {spur_bin} holds more power than the tone's bin {cycles}")
    skirt = [b for b in range(cycles - SKIRT, cycles + SKIRT + 1)
             if b != cycles and 0 < b < len(power) and noise_mask[b]]
    floor = noise_power / np.count_nonzero(noise_mask)
    leak = float(power[skirt].sum())
    if leak > SKIRT_FACTOR * len(skirt) * floor and leak > 1e-12 * signal_power:
        raise SpectrumError(f"tone leaks {10 * math.log10(leak / signal_power):.1f} dBc into the bins beside it")
    if noise_power <= 0 or distortion_power <= 0:
        raise SpectrumError("record has no noise or no distortion to measure against")

    return Spectrum(length, cycles, math.sqrt(2 * signal_power), signal_power, noise_power,
                    distortion_power, harmonic_bins, spur_bin, float(others[spur_bin]), power)
