"""Figures of the stress transient, from the columns that benches/stress.sp writes."""

import os
import sys

import numpy as np

from measure import modulator
from measure.modulator import MeasureError

# name, cycles, input and mode of each segment, in the deck's order
SEGMENTS = (
    ("start", 32, 0.1, 0),
    ("overload", 48, -0.6, 0),
    ("recovery", 80, -0.1, 0),
    ("mode_h", 128, -0.1, 1),
)
CYCLES = sum(entry[1] for entry in SEGMENTS)
MODE_L_CYCLES = sum(entry[1] for entry in SEGMENTS if entry[3] == 0)
CLOCK_RATIO = 4
PERIOD_TOLERANCE = 0.05
WINDOW = 32
WINDOW_TOLERANCE = 1
DENSITY_H_CYCLES = 96

REQUIRED = ("time", "clk", "rst", "mode", "bit", "vdd", "vcm", "x1p", "x1n", "x2p", "x2n")


def first_cycles():
    """Index of the first cycle of each segment, counted from 0 at cycle 1."""
    first, index = {}, 0
    for name, cycles, _, _ in SEGMENTS:
        first[name] = index
        index += cycles
    return first


FIRST = first_cycles()


def segment(values, name):
    cycles = next(length for label, length, _, _ in SEGMENTS if label == name)
    return values[FIRST[name]:FIRST[name] + cycles]


def expected_density(name):
    vin = next(level for label, _, level, _ in SEGMENTS if label == name)
    return 0.5 + vin / modulator.FULL_SCALE_V


def cycle_starts(columns):
    """Rising clock edges after reset release, and each cycle's period: exactly 160 of mode L, then 128 of mode H."""
    time = columns["time"]
    half = 0.5 * columns["vdd"][0]
    releases = modulator.crossings(time, columns["rst"], half, rising=False)
    if len(releases) == 0:
        raise MeasureError("rst never falls")
    edges = modulator.crossings(time, columns["clk"], half, rising=True)
    starts = edges[edges > releases[0]]
    if len(starts) < CYCLES:
        raise MeasureError(f"{len(starts)} cycles after reset release, not {CYCLES}")
    starts = starts[:CYCLES]

    # cycle 160 lasts a whole slow period, because the first fast edge comes where cycle 161 of mode L would
    gaps = np.diff(starts)
    slow = float(np.median(gaps[:MODE_L_CYCLES]))
    fast = float(np.median(gaps[MODE_L_CYCLES:]))
    if abs(slow / fast - CLOCK_RATIO) > CLOCK_RATIO * PERIOD_TOLERANCE:
        raise MeasureError(f"clock periods of {slow:.4g} and {fast:.4g} s are not in the ratio {CLOCK_RATIO}")
    period = np.concatenate([np.full(MODE_L_CYCLES, slow), np.full(CYCLES - MODE_L_CYCLES, fast)])
    wrong = np.nonzero(np.abs(gaps - period[:-1]) > PERIOD_TOLERANCE * period[:-1])[0]
    if len(wrong):
        raise MeasureError(f"cycle {wrong[0] + 1} lasts {gaps[wrong[0]]:.4g} s, not {period[wrong[0]]:.4g} s")
    if time[-1] < starts[-1] + 0.97 * period[-1]:
        raise MeasureError("the run ends before the last decision is read")
    return starts, period


def check_mode(columns, starts, period):
    vdd = columns["vdd"][0]
    level = np.interp(starts + 0.97 * period, columns["time"], columns["mode"])
    expected = np.concatenate([np.full(length, value) for _, length, _, value in SEGMENTS])
    wrong = np.nonzero(np.where(expected == 1, level < 0.7 * vdd, level > 0.3 * vdd))[0]
    if len(wrong):
        raise MeasureError(f"mode is {level[wrong[0]]:.3f} V in cycle {wrong[0] + 1}")


def check_decisions(bits):
    for name, cycles, _, _ in SEGMENTS:
        valid = int(np.count_nonzero(segment(bits, name) >= 0))
        if valid != cycles:
            raise MeasureError(f"counted {valid} decisions in the {name} segment, not {cycles}")


def window_ones(bits):
    """Ones in every run of WINDOW cycles, by its first cycle."""
    total = np.concatenate([[0], np.cumsum(bits)])
    return total[WINDOW:] - total[:-WINDOW]


def recovery_cycles(bits):
    """Cycles from the step back to the first cycle of the first window from which on every window holds the density."""
    recovery = segment(bits, "recovery")
    ones = window_ones(recovery)
    target = expected_density("recovery") * WINDOW
    held = np.abs(ones - target) <= WINDOW_TOLERANCE
    if not held[-1]:
        return len(recovery)
    failed = np.nonzero(~held)[0]
    return int(failed[-1]) + 1 if len(failed) else 0


def locked(bits):
    ones = window_ones(bits[FIRST["recovery"]:])
    return int(np.any((ones == 0) | (ones == WINDOW)))


def mode_change_cycles(columns, starts, period):
    first = FIRST["mode_h"]
    return modulator.settle_cycles(columns, starts[first:], period[first:])


def density_h_error(bits):
    late = segment(bits, "mode_h")[-DENSITY_H_CYCLES:]
    return abs(float(np.mean(late)) - expected_density("mode_h"))


def rail_distance(columns, starts):
    time = columns["time"]
    begin = starts[FIRST["overload"]]
    end = starts[FIRST["recovery"]]
    return modulator.headroom(columns, (time >= begin) & (time < end))


def figures(columns):
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise MeasureError(f"missing columns: {', '.join(missing)}")
    starts, period = cycle_starts(columns)
    check_mode(columns, starts, period)
    bits = modulator.decisions(columns, starts, period)
    check_decisions(bits)
    result = {
        "recovery_cycles": recovery_cycles(bits),
        "locked": locked(bits),
        "mode_change_cycles": mode_change_cycles(columns, starts, period),
        "density_h_error": density_h_error(bits),
        "rail_distance_v": rail_distance(columns, starts),
    }
    return result, bits, starts, period


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = modulator.read_columns(os.path.join(folder, "stress.dat"))
        result, bits, starts, period = figures(columns)
    except MeasureError as error:
        print(f"stress measurement failed: {error}", file=sys.stderr)
        return 1

    # the log shows each segment's decisions and the common mode about the mode change
    for name, cycles, vin, mode in SEGMENTS:
        first = FIRST[name] + 1
        stream = "".join(str(bit) for bit in segment(bits, name))
        print(f"cycles {first} to {first + cycles - 1}, {vin:+.1f} V, mode {'H' if mode else 'L'}: {stream}")
    ones = window_ones(segment(bits, "recovery"))
    print(f"ones in each {WINDOW}-cycle window from cycle {FIRST['recovery'] + 1}: {' '.join(map(str, ones))}")
    modes, vcm = modulator.common_modes(columns, starts, period)
    for cycle in range(FIRST["mode_h"] - 4, FIRST["mode_h"] + 16):
        print(f"cycle {cycle + 1}: output common mode {modes[0][cycle]:.3f} V (OTA1), {modes[1][cycle]:.3f} V (OTA2), VCM {vcm[cycle]:.3f} V")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
