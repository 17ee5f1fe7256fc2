"""Figures of the whole-modulator transient, from the columns that benches/modulator.sp writes."""

import os
import sys

import numpy as np

from measure import cosim

CYCLES = 256
FIRST_COUNTED = 33
CM_BAND_V = 0.05

# each phase's switches move a few ns after its clock edge, so the states are read this far ahead of it
EDGE_LEAD_S = 10e-9
CMFB_START_BAND_V = 0.1
FULL_SCALE_V = 0.8

# each entry: delivering source voltage column, its current column
SUPPLIES = (
    ("vdd", "i(vvdd)"),
    ("vrefp_src", "i(vvrefp)"),
    ("vrefn_src", "i(vvrefn)"),
    ("vcm_src", "i(vvcm)"),
)


class MeasureError(Exception):
    pass


def column_name(raw):
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("xdut."):
        name = name[5:]
    return name


def read_columns(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no simulation output at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    data = np.array(rows)
    columns = {column_name(name): data[:, index] for index, name in enumerate(header)}
    if "time" not in columns:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_starts(columns):
    time = columns["time"]
    half = 0.5 * columns["vdd"][0]
    releases = crossings(time, columns["rst"], half, rising=False)
    if len(releases) == 0:
        raise MeasureError("rst never falls")
    edges = crossings(time, columns["clk"], half, rising=True)
    starts = edges[edges > releases[0]][:CYCLES]
    if len(starts) < 2:
        raise MeasureError("fewer than two clock edges after reset release")
    period = float(np.median(np.diff(starts)))
    return starts, period


def window(columns, starts, period):
    time = columns["time"]
    begin = starts[FIRST_COUNTED - 1]
    end = starts[-1] + period
    return (time >= begin) & (time <= end)


def decisions(columns, starts, period):
    """Bit of each cycle, read late in phase 2, after the decision at the fall of p1."""
    time = columns["time"]
    vdd = columns["vdd"][0]
    instants = starts + 0.97 * period
    inside = instants <= time[-1]
    level = np.interp(instants[inside], time, columns["bit"])
    bits = np.full(len(instants), -1)
    bits[np.nonzero(inside)[0][level > 0.7 * vdd]] = 1
    bits[np.nonzero(inside)[0][level < 0.3 * vdd]] = 0
    return bits


def ones_density(bits):
    counted = bits[FIRST_COUNTED - 1:CYCLES]
    valid = counted[counted >= 0]
    expected = CYCLES - FIRST_COUNTED + 1
    if len(counted) != expected or len(valid) != expected:
        raise MeasureError(f"counted {len(valid)} decisions in cycles {FIRST_COUNTED} to {CYCLES}, not {expected}")
    return float(np.mean(valid))


def headroom(columns, mask):
    vdd = columns["vdd"][mask]
    least = np.inf
    for node in ("x1p", "x1n", "x2p", "x2n"):
        value = columns[node][mask]
        least = min(least, float(np.min(value)), float(np.min(vdd - value)))
    return least


def swing(columns, mask, prefix):
    vcm = columns["vcm"][mask]
    return max(float(np.max(np.abs(columns[prefix + side][mask] - vcm))) for side in ("p", "n"))


def common_modes(columns, starts, period):
    """Output common mode of each OTA and VCM, late in phase 2 of every cycle."""
    time = columns["time"]
    instants = starts + 0.97 * period
    vcm = np.interp(instants, time, columns["vcm"])
    modes = [0.5 * (np.interp(instants, time, columns[prefix + "p"]) + np.interp(instants, time, columns[prefix + "n"]))
             for prefix in ("x1", "x2")]
    return modes, vcm


def sampled_states(columns):
    """Differential x1 and x2 of each cycle, where the next stage takes them.

    x2 is read just before the clock falls: p1 falls a few ns later and the comparator decides on x2
    then. x1 is read just before the clock rises at the end of the cycle: p2 falls a few ns later and
    C_I2 keeps x1 then. Both states are flat for at least 200 ns before those edges.
    """
    time = columns["time"]
    half = 0.5 * columns["vdd"][0]
    starts, period = cycle_starts(columns)
    if len(starts) != CYCLES:
        raise MeasureError(f"{len(starts)} cycles after reset release, not {CYCLES}")
    falls = crossings(time, columns["clk"], half, rising=False)
    following = np.searchsorted(falls, starts)
    if following[-1] >= len(falls) or np.any(falls[following] > starts + period):
        raise MeasureError("a cycle has no falling clock edge")
    phase1_ends = falls[following]
    phase2_ends = np.append(starts[1:], starts[-1] + period)
    if phase2_ends[-1] - EDGE_LEAD_S > time[-1]:
        raise MeasureError("the run ends before the last cycle's x1 is read")
    x1 = np.interp(phase2_ends - EDGE_LEAD_S, time, columns["x1p"] - columns["x1n"])
    x2 = np.interp(phase1_ends - EDGE_LEAD_S, time, columns["x2p"] - columns["x2n"])
    return x1, x2


def cm_error(columns, starts, period):
    """Settled common-mode error of the OTA whose error is largest in magnitude, cycles 33 to 256, signed."""
    modes, vcm = common_modes(columns, starts, period)
    counted = slice(FIRST_COUNTED - 1, CYCLES)
    errors = np.concatenate([common[counted] - vcm[counted] for common in modes])
    return float(errors[np.argmax(np.abs(errors))])


def settle_cycles(columns, starts, period):
    """Last cycle whose output common mode of either OTA, late in phase 2, is outside the band."""
    modes, vcm = common_modes(columns, starts, period)
    last = 0
    for common in modes:
        outside = np.nonzero(np.abs(common - vcm) > CM_BAND_V)[0]
        if len(outside):
            last = max(last, int(outside[-1]) + 1)
    return last


def cmfb_start_error(columns, vin):
    vdd = columns["vdd"][0]
    rail1, rail2 = (vdd, 0.0) if vin >= 0 else (0.0, vdd)
    return max(abs(columns["cmfb1"][0] - rail1), abs(columns["cmfb2"][0] - rail2))


def power(columns, mask):
    time = columns["time"][mask]
    total = np.zeros(len(time))
    for voltage, current in SUPPLIES:
        total += -columns[voltage][mask] * columns[current][mask]
    if len(time) < 2:
        raise MeasureError("no points in the power window")
    return float(np.trapezoid(total, time) / (time[-1] - time[0]))


REQUIRED = ("time", "clk", "rst", "bit", "vdd", "vcm", "x1p", "x1n", "x2p", "x2n", "cmfb1", "cmfb2") + tuple(
    name for pair in SUPPLIES for name in pair)


def figures(columns, vin):
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise MeasureError(f"missing columns: {', '.join(missing)}")
    starts, period = cycle_starts(columns)
    if len(starts) != CYCLES:
        raise MeasureError(f"{len(starts)} cycles after reset release, not {CYCLES}")
    if columns["time"][-1] < starts[-1] + 0.97 * period:
        raise MeasureError("the run ends before the last decision is read")
    bits = decisions(columns, starts, period)
    density = ones_density(bits)
    mask = window(columns, starts, period)
    result = {
        "density": density,
        "density_error": abs(density - (0.5 + vin / FULL_SCALE_V)),
        "headroom_v": headroom(columns, mask),
        "x1_swing_v": swing(columns, mask, "x1"),
        "x2_swing_v": swing(columns, mask, "x2"),
        "power_uw": 1e6 * power(columns, mask),
        "cmfb_start_v": cmfb_start_error(columns, vin),
        "cm_error_mv": 1e3 * cm_error(columns, starts, period),
    }
    if result["cmfb_start_v"] <= CMFB_START_BAND_V:
        result["settle_cycles"] = settle_cycles(columns, starts, period)
    return result, bits, starts, period


def decimator_inputs(columns):
    """Every rising clock edge of the run with the bit and rst that the decimator takes there."""
    time = columns["time"]
    vdd = columns["vdd"][0]
    edges = crossings(time, columns["clk"], 0.5 * vdd, rising=True)
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + cosim.SAMPLE_FRACTION * period <= time[-1]]
    level = np.interp(edges, time, columns["bit"])
    rst = (np.interp(edges, time, columns["rst"]) > 0.5 * vdd).astype(int)

    # in reset the decimator ignores bit, which may still be settling from the operating point
    if np.any((level > 0.3 * vdd) & (level < 0.7 * vdd) & (rst == 0)):
        raise MeasureError("bit is unresolved at a clock edge after reset")
    bits = np.where(rst == 1, 0, level > 0.5 * vdd).astype(int)
    return edges, bits, rst, period


def decimator_errors(folder, columns, mode):
    edges, bits, rst, period = decimator_inputs(columns)
    changes = cosim.read_vcd(os.path.join(folder, "decimator.vcd"))
    return cosim.compare(changes, edges, bits, rst, mode, period)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vin = float(os.environ["SIGNOFF_VIN"])
    mode = int(round(float(os.environ["SIGNOFF_MODE"])))
    try:
        columns = read_columns(os.path.join(folder, "modulator.dat"))
        result, bits, starts, period = figures(columns, vin)
    except MeasureError as error:
        print(f"modulator measurement failed: {error}", file=sys.stderr)
        return 1
    stream = "".join("1" if bit == 1 else "0" if bit == 0 else "x" for bit in bits)
    with open(os.path.join(folder, "bitstream.txt"), "w") as handle:
        handle.write(stream + "\n")

    # the log shows the start-up and the decisions, not only the figures
    print(f"cmfb control nodes at the start: {columns['cmfb1'][0]:.3f} V (OTA1), {columns['cmfb2'][0]:.3f} V (OTA2)")
    modes, vcm = common_modes(columns, starts, period)
    for cycle in range(min(40, len(starts))):
        print(f"cycle {cycle + 1}: output common mode {modes[0][cycle]:.3f} V (OTA1), {modes[1][cycle]:.3f} V (OTA2), VCM {vcm[cycle]:.3f} V")
    print(f"decisions, cycles 1 to {CYCLES}: {stream}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    from measure import chop
    try:
        chopper = chop.modulator_figures(columns, starts, period, FIRST_COUNTED, CYCLES)
    except MeasureError as error:
        print(f"chopper measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in chopper.items():
        print(f"{name} = {value:.6g}")

    # no figure, so its row fails, when the decimator's words can't be read
    try:
        errors, words = decimator_errors(folder, columns, mode)
    except (cosim.CosimError, cosim.sinc3.Sinc3Error, MeasureError) as error:
        print(f"decimator comparison failed: {error}", file=sys.stderr)
        return 0
    print(f"decimator words in the run: {words}")
    print(f"decimator_word_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
