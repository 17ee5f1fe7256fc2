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
    ("overload_h", 48, 0.6, 1),
    ("recovery_h", 160, 0.35, 1),
)
CYCLES = sum(entry[1] for entry in SEGMENTS)
MODE_L_CYCLES = sum(entry[1] for entry in SEGMENTS if entry[3] == 0)
CLOCK_RATIO = 4
PERIOD_TOLERANCE = 0.05
WINDOW = 32
WINDOW_TOLERANCE = 1
DENSITY_H_CYCLES = 96
LOCK_H_CYCLES = 48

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


def level_of(name):
    return next(level for label, _, level, _ in SEGMENTS if label == name)


def density_at(vin):
    return 0.5 + vin / modulator.FULL_SCALE_V


def expected_density(name):
    return density_at(level_of(name))


def cycle_starts(columns):
    """Rising clock edges after reset release, and each cycle's period: exactly 160 of mode L, then 336 of mode H."""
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


def minority(bits, vin):
    """Decisions against the density's side of one half: zeros above it, ones below it, both at it."""
    bits = np.asarray(bits)
    density = density_at(vin)
    if density > 0.5:
        return bits == 0
    if density < 0.5:
        return bits == 1
    return np.ones(len(bits), dtype=bool)


def held_windows(bits, vin):
    """Whether each window holds the density at vin: ones within one count, and at least one minority decision.

    A window of all ones would otherwise pass as held for returns of 0.3625 V or more.
    """
    bits = np.asarray(bits)
    ones = window_ones(bits)
    zeros = WINDOW - ones
    density = density_at(vin)

    # round the expected count, since 0.5 + vin / 0.8 in floating point can put a count one ulp past the tolerance
    near = np.abs(ones - round(density * WINDOW, 9)) <= WINDOW_TOLERANCE
    if density > 0.5:
        return near & (zeros > 0)
    if density < 0.5:
        return near & (ones > 0)
    return near & (ones > 0) & (zeros > 0)


def recovery_of(bits, vin):
    """Cycles from a return to vin to the first cycle of the first window from which every window is held.

    bits holds the return's decisions alone, and the whole length counts where its last window is not held.
    """
    bits = np.asarray(bits)
    if len(bits) < WINDOW:
        raise MeasureError(f"{len(bits)} decisions are fewer than one window of {WINDOW}")
    held = held_windows(bits, vin)
    if not held[-1]:
        return len(bits)
    failed = np.nonzero(~held)[0]
    return int(failed[-1]) + 1 if len(failed) else 0


def locked_at(bits, vin, cycles=LOCK_H_CYCLES):
    """1 if the last cycles decisions hold no minority decision at vin."""
    bits = np.asarray(bits)
    if len(bits) < cycles:
        raise MeasureError(f"{len(bits)} decisions are fewer than {cycles}")
    return int(not np.any(minority(bits[-cycles:], vin)))


def recovery_cycles(bits):
    return recovery_of(segment(bits, "recovery"), level_of("recovery"))


def recovery_h_cycles(bits):
    return recovery_of(segment(bits, "recovery_h"), level_of("recovery_h"))


def locked(bits):
    """1 if any window inside the return to -0.1 V and the mode-H run after it is all ones or all zeros."""
    ones = window_ones(np.concatenate([segment(bits, "recovery"), segment(bits, "mode_h")]))
    return int(np.any((ones == 0) | (ones == WINDOW)))


def locked_h(bits):
    return locked_at(segment(bits, "recovery_h"), level_of("recovery_h"))


def mode_change_cycles(columns, starts, period):
    inside = slice(FIRST["mode_h"], FIRST["overload_h"])
    return modulator.settle_cycles(columns, starts[inside], period[inside])


def density_h_error(bits):
    late = segment(bits, "mode_h")[-DENSITY_H_CYCLES:]
    return abs(float(np.mean(late)) - expected_density("mode_h"))


def rail_distance(columns, starts, overload="overload", after="recovery"):
    time = columns["time"]
    begin = starts[FIRST[overload]]
    end = starts[FIRST[after]]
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
        "recovery_h_cycles": recovery_h_cycles(bits),
        "locked_h": locked_h(bits),
        "rail_distance_h_v": rail_distance(columns, starts, "overload_h", "recovery_h"),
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

    # the log shows each segment's decisions and windows, and the common mode about the mode change
    for name, cycles, vin, mode in SEGMENTS:
        first = FIRST[name] + 1
        stream = "".join(str(bit) for bit in segment(bits, name))
        print(f"cycles {first} to {first + cycles - 1}, {vin:+.2f} V, mode {'H' if mode else 'L'}: {stream}")
    for name, _, vin, _ in SEGMENTS:
        ones = window_ones(segment(bits, name))
        print(f"ones in each {WINDOW}-cycle window from cycle {FIRST[name] + 1} at {vin:+.2f} V: {' '.join(map(str, ones))}")
    modes, vcm = modulator.common_modes(columns, starts, period)
    for cycle in range(FIRST["mode_h"] - 4, FIRST["mode_h"] + 16):
        print(f"cycle {cycle + 1}: output common mode {modes[0][cycle]:.3f} V (OTA1), {modes[1][cycle]:.3f} V (OTA2), VCM {vcm[cycle]:.3f} V")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
