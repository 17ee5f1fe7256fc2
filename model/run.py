"""Run the real-number loop model on a DC or sine input and write its bitstream."""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "gwasd2_model.sv")
TOP = "gwasd2_model"
FULL_SCALE_V = 0.4
SAMPLE_RATES = {"L": 256e3, "H": 1.024e6}
SIMULATORS = ("verilator", "icarus")


class ModelError(Exception):
    pass


def cpu_seconds():
    """CPU time of this process and the child processes that it waited for, user and system."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


RATIOS = ("g1", "g2", "g3")


def check_ratios(ratios):
    if not (0 < ratios["g1"] < 1 and 0 < ratios["g2"] < 1 and 0 < abs(ratios["g3"]) < 1):
        raise ModelError(f"capacitor ratios out of range: {ratios}")


def figure(table, *keys):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"parameter file has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def plusargs_of(params, mode):
    """Model plusargs from a parameter file's mode section and its corner-wide figures."""
    args = {}
    for index, ota in ((1, "ota1"), (2, "ota2")):
        crossover = figure(params, mode, ota, "loop_crossover_hz")
        slew = figure(params, mode, ota, "slew_v_per_s")
        gain = figure(params, mode, ota, "gain")
        swing_high = figure(params, mode, ota, "swing_high_v")
        swing_low = figure(params, mode, ota, "swing_low_v")
        high = figure(params, mode, ota, "clip_high_v")
        low = figure(params, mode, ota, "clip_low_v")
        if crossover <= 0 or slew <= 0 or gain <= 1 or not low < swing_low < 0 < swing_high < high:
            raise ModelError(f"{ota} figures of mode {mode} are out of range")
        args[f"gain{index}"] = gain
        args[f"tau{index}"] = 1 / (2 * math.pi * crossover)
        args[f"slew{index}"] = slew
        args[f"high{index}"] = high
        args[f"low{index}"] = low

    args["white"] = figure(params, mode, "noise", "white_v2_per_hz")
    args["flicker"] = figure(params, mode, "noise", "flicker_v2_per_hz_at_1hz")
    args["slope"] = figure(params, mode, "noise", "slope")
    args["sampled"] = figure(params, mode, "noise", "sampled_v")
    if min(args["white"], args["flicker"], args["sampled"]) < 0 or not 0 < args["slope"] < 2:
        raise ModelError(f"noise figures of mode {mode} are out of range")

    for name in RATIOS:
        args[name] = figure(params, "ratios", name)
    check_ratios(args)

    args["cs1"] = figure(params, "cs1_f")
    args["kelvin"] = figure(params, "temperature_c") + 273.15
    args["offset"] = figure(params, "comparator", "offset_v")
    args["hysteresis"] = figure(params, "comparator", "hysteresis_v")
    if args["cs1"] <= 0 or args["kelvin"] <= 0:
        raise ModelError("cs1_f and temperature_c are out of range")
    return args


ERROR_ROWS = 16


def error_rows(params, mode):
    """Rows of integrator, side, state and summing-node error from each OTA's tables, from the swing to the clip."""
    rows = []
    for index, ota in ((1, "ota1"), (2, "ota2")):
        for name, side in (("high", 1), ("low", -1)):
            where = f"{mode}.{ota}.summing_error_{name}"
            table = params[mode][ota].get(f"summing_error_{name}")
            if not isinstance(table, list) or not 2 <= len(table) <= ERROR_ROWS:
                raise ModelError(f"parameter file has no table {where} of 2 to {ERROR_ROWS} rows")
            pairs = []
            for row in table:
                if not isinstance(row, list) or len(row) != 2 or not all(
                        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                        for value in row):
                    raise ModelError(f"table {where} holds a row that is not two finite numbers: {row!r}")
                pairs.append((side * float(row[0]), side * float(row[1])))
            states, errors = np.array(pairs).T
            swing = side * figure(params, mode, ota, f"swing_{name}_v")
            clip = side * figure(params, mode, ota, f"clip_{name}_v")
            if not (math.isclose(states[0], swing, abs_tol=1e-6) and math.isclose(states[-1], clip, abs_tol=1e-6)):
                raise ModelError(f"table {where} does not run from the swing to the clip")
            if np.any(np.diff(states) <= 0) or errors[0] <= 0 or np.any(np.diff(errors) < 0):
                raise ModelError(f"table {where} does not grow outward from the swing")

            # the table starts from the linear error at the swing, so that h(x) has no step there; the deck's
            # error at the swing also holds what the gain lost below it, which the linear part leaves out
            errors = errors - errors[0] + swing / figure(params, mode, ota, "gain")
            rows += [(index, side, side * state, side * error) for state, error in zip(states, errors)]
    return rows


def write_errors(path, rows):
    with open(path, "w") as handle:
        handle.writelines(f"{index} {side} {state:.12g} {error:.12g}\n" for index, side, state, error in rows)


def load_params(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from None


def build(build_dir, simulator="verilator"):
    """Compile the model into build_dir, once, and return the command that runs it."""
    os.makedirs(build_dir, exist_ok=True)
    if simulator == "verilator":
        binary = os.path.join(build_dir, "verilator", f"V{TOP}")
        if not fresh(binary):
            command = ["verilator", "--binary", "-O2", "-j", "1", "--Mdir", os.path.join(build_dir, "verilator"),
                       "--top-module", TOP, SOURCE]
            compile_with(command, build_dir)
        return [binary]
    if simulator == "icarus":
        image = os.path.join(build_dir, f"{TOP}.vvp")
        if not fresh(image):
            compile_with(["iverilog", "-g2012", "-o", image, SOURCE], build_dir)
        return ["vvp", "-n", image]
    raise ModelError(f"unknown simulator {simulator!r}")


def fresh(path):
    return os.path.isfile(path) and os.path.getmtime(path) >= os.path.getmtime(SOURCE)


def compile_with(command, build_dir):
    if shutil.which(command[0]) is None:
        raise ModelError(f"{command[0]} is not installed")
    log = os.path.join(build_dir, "compile.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"model compilation failed, see {log}")


def model_args(params, mode, dc):
    if mode not in SAMPLE_RATES:
        raise ModelError(f"unknown mode {mode!r}")
    args = plusargs_of(params, mode) if params is not None else {}
    args["fs"] = SAMPLE_RATES[mode]
    args["dc"] = dc
    return args


def execute(runner, files, cycles, seed, args, overrides, expected):
    """Run the model with file plusargs and numeric plusargs; overrides come last."""
    args = dict(args, **(overrides or {}))
    if args.get("chop", 0) not in (0, 1):
        raise ModelError(f"chop is {args['chop']!r}, not 0 or 1")
    command = runner + [f"+{name}={path}" for name, path in files.items()]
    command += [f"+cycles={cycles}", f"+seed={seed}"]
    command += [f"+{name}={value:.12g}" for name, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(expected):
        raise ModelError(f"model run failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")


def write_levels(path, levels):
    """The levels file of a piecewise input: (cycles, volts) in order."""
    levels = [(int(cycles), float(volts)) for cycles, volts in levels]
    if not levels or any(cycles < 1 or not math.isfinite(volts) for cycles, volts in levels):
        raise ModelError("input levels must be a non-empty run of positive cycle counts and finite volts")
    with open(path, "w") as handle:
        handle.writelines(f"{cycles} {volts:.12g}\n" for cycles, volts in levels)
    return sum(cycles for cycles, _ in levels)


def simulate(runner, out, mode, cycles, seed=1, params=None, dc=0.0, amplitude_dbfs=None, frequency=0.0,
             header=None, overrides=None, levels=None):
    """Run the model and write the bitstream to out, with header as its first line.

    levels, a list of (cycles, volts), replaces dc and the sine; overrides sets model plusargs
    directly, after those of the parameter file, such as chop=1 to chop OTA1 at fs/2.
    """
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    args = model_args(params, mode, dc)
    if amplitude_dbfs is not None:
        args["amplitude"] = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
        args["frequency"] = frequency
    raw = out + ".raw"
    files = {"out": raw}
    if levels is not None:
        files["levels"] = out + ".levels"
        if write_levels(files["levels"], levels) < cycles:
            raise ModelError(f"input levels cover fewer than {cycles} cycles")
    if params is not None:
        files["errors"] = out + ".errors"
        write_errors(files["errors"], error_rows(params, mode))
    execute(runner, files, cycles, seed, args, overrides, raw)
    for name in ("levels", "errors"):
        if name in files:
            os.remove(files[name])

    with open(raw) as handle:
        body = handle.read()
    count = sum(line.count("0") + line.count("1") for line in body.splitlines())
    if count != cycles:
        raise ModelError(f"model wrote {count} bits for {cycles} cycles")
    with open(out, "w") as handle:
        if header:
            handle.write(f"# {header}\n")
        handle.write(body)
    os.remove(raw)
    return out


def states(runner, folder, mode, bits, params=None, dc=0.0, start=(0.0, 0.0, 1), overrides=None):
    """Run the model on imposed bits from a start (x1, x2, last bit) and return its x1 and x2 of each cycle.

    x2 is the value that the comparator takes in phase 1, x1 the value at the end of phase 2.
    """
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ModelError("imposed bits must be a non-empty run of 0 and 1")
    x1_start, x2_start, bit_start = start
    if bit_start not in (0, 1) or not (math.isfinite(x1_start) and math.isfinite(x2_start)):
        raise ModelError(f"start {start!r} is not two states and a bit")
    args = model_args(params, mode, dc)
    args.update(x1_start=x1_start, x2_start=x2_start, bit_start=bit_start)
    os.makedirs(folder, exist_ok=True)
    files = {"out": os.path.join(folder, "bits.txt"), "bits": os.path.join(folder, "imposed_bits.txt"),
             "states": os.path.join(folder, "states.txt")}
    if os.path.exists(files["states"]):
        os.remove(files["states"])
    if params is not None:
        files["errors"] = os.path.join(folder, "summing_errors.txt")
        write_errors(files["errors"], error_rows(params, mode))
    with open(files["bits"], "w") as handle:
        handle.writelines("".join(map(str, bits[index:index + 64])) + "\n" for index in range(0, len(bits), 64))
    execute(runner, files, len(bits), 1, args, overrides, files["states"])

    values = []
    with open(files["states"]) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                pair = [float(field) for field in fields]
            except ValueError:
                pair = []
            if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
                raise ModelError(f"{files['states']}:{number}: not two finite states: {line.strip()!r}")
            values.append(pair)
    if len(values) != len(bits):
        raise ModelError(f"model wrote {len(values)} states for {len(bits)} imposed bits")
    table = np.array(values)
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="gwasd2 loop model")
    parser.add_argument("--params", help="parameter file written by model.params; ideal blocks without it")
    parser.add_argument("--mode", choices=sorted(SAMPLE_RATES), required=True)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--dc", type=float, help="DC input, V differential")
    source.add_argument("--amplitude", type=float, help="sine amplitude, dBFS (full scale 0.4 V peak)")
    parser.add_argument("--frequency", type=float, help="sine frequency, Hz")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--build", help="compile folder, default model_build beside --out")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    args = parser.parse_args(argv)

    if args.amplitude is not None and args.frequency is None:
        parser.error("--amplitude needs --frequency")
    build_dir = args.build or os.path.join(os.path.dirname(os.path.abspath(args.out)), "model_build")
    try:
        params = load_params(args.params) if args.params else None
        runner = build(build_dir, args.simulator)
        if args.amplitude is not None:
            what = f"sine {args.amplitude:g} dBFS at {args.frequency:g} Hz"
        else:
            what = f"dc {args.dc:g} V"
        header = f"gwasd2 model bitstream, mode {args.mode}, {what}, {args.cycles} cycles, seed {args.seed}, " \
                 f"parameters {args.params or 'ideal'}"
        simulate(runner, args.out, args.mode, args.cycles, args.seed, params, dc=args.dc or 0.0,
                 amplitude_dbfs=args.amplitude, frequency=args.frequency or 0.0, header=header)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
