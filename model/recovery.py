"""The model's recovery from overload, read with the stress bench's window rules."""

import argparse
import os
import sys

import numpy as np

from measure import sndr, stress
from measure.modulator import MeasureError
from model import run

SEED = 1
OVERLOAD_CYCLES = 48
OVERLOAD_V = 0.6
RETURN_CYCLES = 160
RETURN_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35)
MODES = ("L", "H")
CSV_FILE = "recovery.csv"
CSV_HEADER = "mode,return_v,recovery_cycles,first_minority_cycle,locked"


def levels_of(names):
    return tuple((cycles, vin) for name, cycles, vin, _ in stress.SEGMENTS if name in names)


# the stress bench's two returns at its own levels and lengths
# the transistors reach mode H through 160 cycles of mode L and a change of clock, while the model starts mode H
# from reset with both integrators empty and the dac at +1, so its 128 cycles at -0.1 V settle from another state
SCENARIOS = {
    "L": levels_of(("start", "overload", "recovery")),
    "H": levels_of(("mode_h", "overload_h", "recovery_h")),
}


def return_decisions(runner, folder, mode, levels, parameters, overrides=None):
    """Decisions of the last level of a piecewise input, with the model's noise off."""
    cycles = sum(count for count, _ in levels)
    path = os.path.join(folder, f"recovery_mode_{mode.lower()}.txt")
    steps = ", ".join(f"{count} at {volts:+g} V" for count, volts in levels)
    header = f"gwasd2 model bitstream, mode {mode}, {steps}, seed {SEED}, noise off"
    run.simulate(runner, path, mode, cycles, SEED, parameters, levels=levels, header=header,
                 overrides=dict(overrides or {}, noise=0))
    try:
        bits = sndr.read_bits(path)
    except sndr.SndrError as error:
        raise run.ModelError(str(error)) from None
    os.remove(path)
    if len(bits) != cycles:
        raise run.ModelError(f"model wrote {len(bits)} decisions for {cycles} cycles")
    return np.asarray(bits[cycles - levels[-1][0]:], dtype=int)


def recovery(runner, folder, mode, levels, parameters, overrides=None):
    """Recovery cycles, first minority decision and lock of the return at the last level."""
    bits = return_decisions(runner, folder, mode, levels, parameters, overrides)
    level = levels[-1][1]
    try:
        cycles = stress.recovery_of(bits, level)
        locked = stress.locked_at(bits, level)
    except MeasureError as error:
        raise run.ModelError(f"return to {level:+g} V in mode {mode}: {error}") from None
    minority = np.nonzero(stress.minority(bits, level))[0]
    first = int(minority[0]) if len(minority) else len(bits)
    return cycles, first, locked


def curve(runner, folder, parameters, overrides=None):
    """Rows of mode, return level, recovery cycles, first minority decision and lock."""
    rows = []
    for mode in MODES:
        for sign in (-1, 1):
            for level in RETURN_LEVELS:
                levels = ((OVERLOAD_CYCLES, sign * OVERLOAD_V), (RETURN_CYCLES, sign * level))
                rows.append((mode, sign * level) + recovery(runner, folder, mode, levels, parameters, overrides))
    return rows


def write_curve(path, rows):
    with open(path, "w") as handle:
        handle.write(CSV_HEADER + "\n")
        handle.writelines(f"{mode},{level:+.2f},{cycles},{first},{locked}\n" for mode, level, cycles, first, locked in rows)
    return path


def bench(runner, parameters, folder, overrides=None):
    """Both stress scenarios and the curve into folder; prints the scenarios' figures."""
    figures = {}
    for mode, levels in SCENARIOS.items():
        cycles, first, locked = recovery(runner, folder, mode, levels, parameters, overrides)
        print(f"model recovery in mode {mode} after {levels[1][0]} cycles at {levels[1][1]:+g} V, return to "
              f"{levels[2][1]:+g} V: {cycles} cycles, first minority decision at cycle {first} of the return, "
              f"lock {locked}")
        figures[f"model_recovery_{mode.lower()}_cycles"] = cycles
    rows = curve(runner, folder, parameters, overrides)
    for mode, level, cycles, first, locked in rows:
        print(f"mode {mode}, return to {level:+.2f} V: recovery {cycles} cycles, first minority {first}, lock {locked}")
    write_curve(os.path.join(folder, CSV_FILE), rows)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="gwasd2 model recovery from overload")
    parser.add_argument("--params", help="parameter file written by model.params; ideal blocks without it")
    parser.add_argument("--out", required=True, help="folder of recovery.csv and the model build")
    parser.add_argument("--simulator", choices=run.SIMULATORS, default="verilator")
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.out, exist_ok=True)
        parameters = run.load_params(args.params) if args.params else None
        runner = run.build(os.path.join(args.out, "model_build"), args.simulator)
        bench(runner, parameters, args.out)
    except run.ModelError as error:
        print(f"model recovery: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
