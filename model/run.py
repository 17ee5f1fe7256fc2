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
        high = figure(params, mode, ota, "swing_high_v")
        low = figure(params, mode, ota, "swing_low_v")
        if crossover <= 0 or slew <= 0 or gain <= 1 or not low < 0 < high:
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

    args["g1"] = figure(params, "ratios", "g1")
    args["g2"] = figure(params, "ratios", "g2")
    args["g3"] = figure(params, "ratios", "g3")
    if not (0 < args["g1"] < 1 and 0 < args["g2"] < 1 and 0 < abs(args["g3"]) < 1):
        raise ModelError("capacitor ratios are out of range")

    args["cs1"] = figure(params, "cs1_f")
    args["kelvin"] = figure(params, "temperature_c") + 273.15
    args["offset"] = figure(params, "comparator", "offset_v")
    args["hysteresis"] = figure(params, "comparator", "hysteresis_v")
    if args["cs1"] <= 0 or args["kelvin"] <= 0:
        raise ModelError("cs1_f and temperature_c are out of range")
    return args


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


def simulate(runner, out, mode, cycles, seed=1, params=None, dc=0.0, amplitude_dbfs=None, frequency=0.0,
             header=None, overrides=None):
    """Run the model and write the bitstream to out, with header as its first line.

    overrides sets model plusargs directly, after those of the parameter file.
    """
    if mode not in SAMPLE_RATES:
        raise ModelError(f"unknown mode {mode!r}")
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    args = plusargs_of(params, mode) if params is not None else {}
    args["fs"] = SAMPLE_RATES[mode]
    args["dc"] = dc
    if amplitude_dbfs is not None:
        args["amplitude"] = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
        args["frequency"] = frequency
    args.update(overrides or {})
    raw = out + ".raw"
    command = runner + [f"+out={raw}", f"+cycles={cycles}", f"+seed={seed}"]
    command += [f"+{name}={value:.12g}" for name, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(raw):
        raise ModelError(f"model run failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")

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
    if mode not in SAMPLE_RATES:
        raise ModelError(f"unknown mode {mode!r}")
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ModelError("imposed bits must be a non-empty run of 0 and 1")
    x1_start, x2_start, bit_start = start
    if bit_start not in (0, 1) or not (math.isfinite(x1_start) and math.isfinite(x2_start)):
        raise ModelError(f"start {start!r} is not two states and a bit")
    os.makedirs(folder, exist_ok=True)
    imposed = os.path.join(folder, "imposed_bits.txt")
    trace = os.path.join(folder, "states.txt")
    if os.path.exists(trace):
        os.remove(trace)
    with open(imposed, "w") as handle:
        handle.writelines("".join(map(str, bits[index:index + 64])) + "\n" for index in range(0, len(bits), 64))

    args = plusargs_of(params, mode) if params is not None else {}
    args["fs"] = SAMPLE_RATES[mode]
    args["dc"] = dc
    args["x1_start"] = x1_start
    args["x2_start"] = x2_start
    args.update(overrides or {})
    command = runner + [f"+out={os.path.join(folder, 'bits.txt')}", f"+cycles={len(bits)}", f"+bits={imposed}",
                        f"+states={trace}", f"+bit_start={bit_start}"]
    command += [f"+{name}={value:.12g}" for name, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(trace):
        raise ModelError(f"model run failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")

    values = []
    with open(trace) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                pair = [float(field) for field in fields]
            except ValueError:
                pair = []
            if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
                raise ModelError(f"{trace}:{number}: not two finite states: {line.strip()!r}")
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
