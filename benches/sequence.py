#!/usr/bin/env python3
"""Conversion schedules of the stage and settle benches.

The decks include the PWL sources that `python3 benches/sequence.py` writes
(benches/stage_sources.spice, benches/settle_sources.spice), and residue.py
takes its judging instants from the same schedules.
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 25.0
HALF_RATE_PERIOD_NS = 50.0
EDGE_NS = 0.1
P1E_FALL_NS = 11.6
P1_FALL_NS = 11.9
P2_RISE_NS = 12.5
P2_HIGH_NS = 11.9
P2E_HIGH_NS = 11.6
INPUT_DELAY_NS = 0.2
# from the fall of p1 to the rise of p2, and from the fall of p2 to the next rise of p1
NON_OVERLAP_NS = 0.6
# p1e and p2e fall this far ahead of p1 and p2
EARLY_NS = 0.3


@dataclass
class Timing:
    """Phase edges within one period, in ns from the rise of p1 and p1e."""
    period: float
    p1e_fall: float
    p1_fall: float
    p2_rise: float
    p2_high: float
    p2e_high: float


def timing(period_ns=PERIOD_NS, gap_ns=NON_OVERLAP_NS):
    """The phases at any period and non-overlap gap: the edges stay, the phases take the rest."""
    half = period_ns / 2
    return Timing(period_ns, half - gap_ns - EARLY_NS, half - gap_ns, half, half - gap_ns,
                  half - gap_ns - EARLY_NS)


@dataclass
class Cycle:
    vin: float
    stretch: int = 1
    role: str = ""

    def length_ns(self, period_ns=PERIOD_NS, gap_ns=NON_OVERLAP_NS):
        edges = timing(period_ns, gap_ns)
        return edges.p2_rise + self.stretch * edges.p2_high + (period_ns - edges.p2_rise - edges.p2_high)


@dataclass
class Instants:
    start: float
    sample: float
    judge: float
    end: float


def instants(cycles, period_ns=PERIOD_NS, gap_ns=NON_OVERLAP_NS):
    """Start, sampling (p1e falling), judging (p2e falling) and end times, in ns."""
    edges = timing(period_ns, gap_ns)
    out = []
    start = 0.0
    for cycle in cycles:
        sample = start + edges.p1e_fall - EDGE_NS / 2
        judge = start + edges.p2_rise + cycle.stretch * edges.p2e_high - EDGE_NS / 2
        length = cycle.length_ns(period_ns, gap_ns)
        out.append(Instants(start, sample, judge, start + length))
        start += length
    return out


# stage: 8 warm-up conversions, then 16 judged ones
WARMUP = [0.0, 0.25, -0.25, 0.4, -0.4, 0.1, -0.1, -0.5]
JUDGED = [0.5, -0.5, 0.5, 0.0, 0.06, -0.06, 0.125, -0.125,
          0.49, -0.49, 0.3, -0.3, 0.2, -0.2, -0.5, 0.5]
STAGE = [Cycle(v) for v in WARMUP] + [Cycle(v, role="judge") for v in JUDGED]

# settle: each full-scale step with the normal p2 and with a p2 four times longer
SETTLE = [Cycle(v) for v in (0.0, 0.3, -0.3, 0.0)] + [
    Cycle(-0.5), Cycle(0.5, role="up"),
    Cycle(-0.5), Cycle(0.5, stretch=4, role="up_long"),
    Cycle(0.5), Cycle(-0.5, role="down"),
    Cycle(0.5), Cycle(-0.5, stretch=4, role="down_long"),
]


# nyquist: a -1 dBFS sine of 7 cycles in the 16 judged samples, after the stage's warm-up
@dataclass
class Sine:
    peak: float
    frequency_mhz: float
    phase: float
    reference_ns: float

    def value(self, time_ns):
        angle = 2 * math.pi * self.frequency_mhz * 1e-3 * (time_ns - self.reference_ns)
        return self.peak * math.sin(angle + self.phase)


def nyquist_cycles():
    warmup = [Cycle(0.0) for _ in WARMUP]
    judged = [Cycle(0.0, role="judge") for _ in JUDGED]
    cycles = warmup + judged
    first = instants(cycles)[len(warmup)].sample
    # a quarter of a step off the zero crossings, so that the 16 samples take 16 distinct values
    sine = Sine(0.5 * 10 ** (-1 / 20), 17.5, math.pi / 32, first)
    for cycle, times in zip(cycles, instants(cycles)):
        cycle.vin = sine.value(times.sample)
    return cycles, sine


NYQUIST, NYQUIST_SINE = nyquist_cycles()


def pwl_points(cycles, period_ns=PERIOD_NS, gap_ns=NON_OVERLAP_NS):
    """Breakpoints of the four phases and the differential input, in ns and V (vdd=1)."""
    edges = timing(period_ns, gap_ns)
    phases = {"p1e": [], "p1": [], "p2": [], "p2e": []}
    vin = []
    for cycle, times in zip(cycles, instants(cycles, period_ns, gap_ns)):
        t0 = times.start
        high2 = cycle.stretch * edges.p2_high
        high2e = cycle.stretch * edges.p2e_high
        for name, rise, fall in (
            ("p1e", 0.0, edges.p1e_fall),
            ("p1", 0.0, edges.p1_fall),
            ("p2", edges.p2_rise, edges.p2_rise + high2),
            ("p2e", edges.p2_rise, edges.p2_rise + high2e),
        ):
            phases[name] += [(t0 + rise, 0), (t0 + rise + EDGE_NS, 1),
                             (t0 + fall - EDGE_NS, 1), (t0 + fall, 0)]
        previous = vin[-1][1] if vin else cycle.vin
        vin += [(t0 + INPUT_DELAY_NS, previous), (t0 + INPUT_DELAY_NS + EDGE_NS, cycle.vin)]
    # Start inside p1, since with every switch open the operating point has floating nodes
    # that the slow corners cannot solve.
    for name in ("p1e", "p1"):
        phases[name][0] = (0.0, 1)
    return phases, vin


def sine_sources(sine):
    """SIN sources of both input sides, whose phase at t = 0 puts the sine's reference instant right."""
    start = sine.phase - 2 * math.pi * sine.frequency_mhz * 1e-3 * sine.reference_ns
    degrees = math.degrees(start) % 360
    lines = []
    for side, extra in (("vinp", 0.0), ("vinn", 180.0)):
        lines.append(f"{side}_src {side}_src 0 sin(0.6 {sine.peak / 2:.6g} {sine.frequency_mhz:.6g}meg "
                     f"0 0 {(degrees + extra) % 360:.6f})")
    return lines


def deck_expression(nominal, at_half_rate, at_wider_gap):
    """A time that moves linearly with the period and the gap, as an expression in tper and tgap."""
    per_period = (at_half_rate - nominal) / (HALF_RATE_PERIOD_NS - PERIOD_NS)
    per_gap = at_wider_gap - nominal
    offset = nominal - per_period * PERIOD_NS - per_gap * NON_OVERLAP_NS
    terms = [f"{factor:.6g}*{name}" for factor, name in ((per_period, "tper"), (per_gap, "tgap"))
             if abs(factor) > 1e-9]
    if not terms:
        return f"{offset:.4g}n"
    if abs(offset) > 1e-9:
        terms.append(f"{offset:.4g}n")
    return "{" + "+".join(terms).replace("+-", "-") + "}"


def spice_sources(cycles, title, sine=None, parametric=False):
    """PWL sources at 40 MS/s, or with parametric=True at the deck's period tper = 25 ns (1 + half)
    and non-overlap gap tgap."""
    phases, vin = pwl_points(cycles)
    stop = instants(cycles)[-1].end
    lines = [f"* {title}: generated by benches/sequence.py, edit that file"]
    if parametric:
        half_phases, half_vin = pwl_points(cycles, HALF_RATE_PERIOD_NS)
        gap_phases, gap_vin = pwl_points(cycles, PERIOD_NS, NON_OVERLAP_NS + 1.0)
        half_stop = instants(cycles, HALF_RATE_PERIOD_NS)[-1].end
        gap_stop = instants(cycles, PERIOD_NS, NON_OVERLAP_NS + 1.0)[-1].end
        lines += [f".param tper={{{PERIOD_NS:g}n*(1+half)}}",
                  f".param tstop={deck_expression(stop, half_stop, gap_stop)}"]
        times = {name: [deck_expression(t, u, w) for (t, _), (u, _), (w, _)
                        in zip(points, half_phases[name], gap_phases[name])]
                 for name, points in phases.items()}
        vin_times = [deck_expression(t, u, w) for (t, _), (u, _), (w, _) in zip(vin, half_vin, gap_vin)]
    else:
        lines.append(f".param tstop={stop:.4g}n")
        times = {name: [f"{t:.4g}n" for t, _ in points] for name, points in phases.items()}
        vin_times = [f"{t:.4g}n" for t, _ in vin]
    for name, points in phases.items():
        body = " ".join(f"{t} {{{v}*vdd}}" for t, (_, v) in zip(times[name], points))
        lines.append(f"v{name} {name}_src 0 pwl({body})")
    if sine is not None:
        return "\n".join(lines + sine_sources(sine)) + "\n"
    body = " ".join(f"{t} {{0.6+{v / 2:.6g}}}" for t, (_, v) in zip(vin_times, vin))
    lines.append(f"vinp_src vinp_src 0 pwl(0 {{0.6+{vin[0][1] / 2:.6g}}} {body})")
    body = " ".join(f"{t} {{0.6-{v / 2:.6g}}}" for t, (_, v) in zip(vin_times, vin))
    lines.append(f"vinn_src vinn_src 0 pwl(0 {{0.6-{vin[0][1] / 2:.6g}}} {body})")
    return "\n".join(lines) + "\n"


# rate: power at either rate over conversions that take every code, after two warm-up ones
RATE = [Cycle(v) for v in (0.0, 0.25)] + [Cycle(v, role="power") for v in (0.4, -0.4, 0.0, -0.2)]

SCHEDULES = {"stage": STAGE, "settle": SETTLE, "nyquist": NYQUIST, "rate": RATE}
SINES = {"nyquist": NYQUIST_SINE}
# the nyquist sine is set for the 40 MS/s sampling instants, so its schedule keeps the period
PARAMETRIC = {"stage", "settle", "rate"}


def write_all(folder):
    for name, cycles in SCHEDULES.items():
        path = Path(folder) / f"{name}_sources.spice"
        path.write_text(spice_sources(cycles, f"{name} bench sources", SINES.get(name),
                                      parametric=name in PARAMETRIC))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
