"""Runs of the loop opened at the DAC gates: the recorded drive, and one run's states against another's."""

import numpy as np

from measure import modulator

# the drive comparator's input, each side about vcm, and where in the cycle it moves
DRIVE_VCM_V = 0.9
DRIVE_SWING_V = 0.1
DRIVE_AT = 0.25
DRIVE_EDGE_S = 2e-9

# loop gains that turn an integrator's input offset into its drift
G1 = 0.4
G2 = 0.4

# comparator decisions are judged where x2 is this far from zero
DECISION_MARGIN_V = 1e-3


class OpenLoopError(Exception):
    pass


def recorded_bits(columns):
    """The bit after every decision of a closed-loop run: one for each rising clock edge, from the first.

    The comparator decides at the fall of p1 that follows each rising edge, and its bit is read late in
    that cycle's phase 2. In reset the DAC is held at a bit of 1 whatever the comparator holds.
    """
    for name in ("time", "clk", "rst", "bit", "vdd"):
        if name not in columns:
            raise OpenLoopError(f"no column {name}")
    time = columns["time"]
    vdd = columns["vdd"][0]
    edges = modulator.crossings(time, columns["clk"], 0.5 * vdd, rising=True)
    if len(edges) < 2:
        raise OpenLoopError("fewer than two clock edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + 0.97 * period <= time[-1]]
    level = np.interp(edges + 0.97 * period, time, columns["bit"])
    held = np.interp(edges + 0.97 * period, time, columns["rst"]) > 0.5 * vdd
    if np.any(~held & (level > 0.3 * vdd) & (level < 0.7 * vdd)):
        raise OpenLoopError("bit is unresolved after reset")
    return np.where(held, 1, level > 0.5 * vdd).astype(int), edges, period


def drive_sources(bits, edges, period):
    """The drive comparator's two input sources, as ngspice lines: each cycle's bit from a quarter into its phase 1."""
    high = DRIVE_VCM_V + DRIVE_SWING_V / 2
    low = DRIVE_VCM_V - DRIVE_SWING_V / 2
    lines = []
    for name, one, zero in (("vdrivep drivep_s 0", high, low), ("vdriven driven_s 0", low, high)):
        points = [(0.0, one if bits[0] else zero)]
        for bit, edge in zip(bits, edges):
            level = one if bit else zero
            if level != points[-1][1]:
                moment = edge + DRIVE_AT * period
                points += [(moment, points[-1][1]), (moment + DRIVE_EDGE_S, level)]
        body = " ".join(f"{time:.9e} {volts:.4f}" for time, volts in points)
        lines.append(f"{name} pwl({body})")
    return "\n".join(lines) + "\n"


def drifts(cycles):
    """Differences of x1 and x2 that an input offset of 1 V at each integrator leaves, cycle by cycle.

    x1 is read at the end of each cycle and x2 before the decision, after its phase 1 has taken the
    x1 of the cycle before. Both runs leave reset with the integrators shorted, so the drifts start at zero.
    """
    index = np.arange(cycles)
    first_x1 = G1 * (index + 1.0)
    first_x2 = G2 * np.concatenate([[0.0], np.cumsum(first_x1)[:-1]])
    second_x2 = G2 * index.astype(float)
    first = np.concatenate([first_x1, first_x2])
    second = np.concatenate([np.zeros(cycles), second_x2])
    return np.column_stack([first, second])


def fit_offsets(x1_difference, x2_difference):
    """The two input offsets that best explain the differences, and the rms of what remains in each state."""
    x1_difference = np.asarray(x1_difference, dtype=float)
    x2_difference = np.asarray(x2_difference, dtype=float)
    cycles = len(x1_difference)
    if cycles < 3 or len(x2_difference) != cycles:
        raise OpenLoopError(f"{cycles} and {len(x2_difference)} states to compare")
    if not (np.all(np.isfinite(x1_difference)) and np.all(np.isfinite(x2_difference))):
        raise OpenLoopError("a state is not a number")
    basis = drifts(cycles)
    target = np.concatenate([x1_difference, x2_difference])
    offsets = np.linalg.lstsq(basis, target, rcond=None)[0]
    remainder = target - basis @ offsets
    x1_rms = float(np.sqrt(np.mean(np.square(remainder[:cycles]))))
    x2_rms = float(np.sqrt(np.mean(np.square(remainder[cycles:]))))
    return offsets, x1_rms, x2_rms


def wrong_decisions(bits, x2, margin=DECISION_MARGIN_V):
    """Cycles whose decision is against the sign of x2 where |x2| is over the margin; undecided bits count too."""
    bits = np.asarray(bits)
    x2 = np.asarray(x2, dtype=float)
    if len(bits) != len(x2):
        raise OpenLoopError(f"{len(bits)} decisions against {len(x2)} states")
    clear = np.abs(x2) > margin
    expected = (x2 > 0).astype(int)
    return int(np.count_nonzero(clear & (bits != expected)))


def states(columns):
    """x1 and x2 of cycles 1 to 256 where the next stage takes them, and the loop comparator's decisions."""
    x1, x2 = modulator.sampled_states(columns)
    starts, period = modulator.cycle_starts(columns)
    return x1, x2, modulator.decisions(columns, starts, period)


def compare(reference, candidate):
    """One run against another of the same deck: fitted offsets, state rms, and wrong decisions in the candidate."""
    x1_reference, x2_reference, _ = states(reference)
    x1, x2, bits = states(candidate)
    offsets, x1_rms, x2_rms = fit_offsets(x1 - x1_reference, x2 - x2_reference)
    return {
        "offset1_uv": 1e6 * float(offsets[0]),
        "offset2_uv": 1e6 * float(offsets[1]),
        "x1_rms_mv": 1e3 * x1_rms,
        "x2_rms_mv": 1e3 * x2_rms,
        "wrong_decisions": wrong_decisions(bits, x2),
    }
