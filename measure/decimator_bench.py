"""Icarus run of gwasd2_sinc3 against the numpy reference, for the decimator bench."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from measure import sinc3
from model.run import cpu_seconds

MODEL_BITS = ("tests/cases/model_bits_mode_l.txt", "tests/cases/model_bits_mode_h.txt")
MODEL_LENGTH = 65536
SOURCES = ("rtl/gwasd2_sinc3.sv", "rtl/tb/gwasd2_sinc3_tb.sv")
RESET_EDGES = 4
CONSTANT_WORDS = 8
SEED = 20261223

RESULT = re.compile(r"^result (\S+) failures (\d+) unknown (\d+)$")
SUMMARY = re.compile(
    r"^stream (\S+) edges (\d+) words (\d+) compared (\d+) differ (\d+) unexpected (\d+) missing (\d+)$"
)


class BenchError(Exception):
    pass


def with_reset(bits, mode):
    bits = np.concatenate((np.zeros(RESET_EDGES, dtype=np.int64), bits))
    rst = np.zeros(len(bits), dtype=np.int64)
    rst[:RESET_EDGES] = 1
    return bits, np.full(len(bits), mode, dtype=np.int64), rst


def streams(model_l, model_h):
    rng = np.random.default_rng(SEED)
    table = {}

    # model bitstream at each ratio
    table["model_l"] = with_reset(model_l, 0)
    table["model_h"] = with_reset(model_h, 1)

    # full scale, with the reference's words held to +-2^24
    for mode, suffix in ((0, "l"), (1, "h")):
        length = CONSTANT_WORDS * sinc3.RATIOS[mode]
        table[f"ones_{suffix}"] = with_reset(np.ones(length, dtype=np.int64), mode)
        table[f"zeros_{suffix}"] = with_reset(np.zeros(length, dtype=np.int64), mode)

    # rst pulse of three edges in the middle of a mode-H word
    bits, mode, rst = with_reset(rng.integers(0, 2, 3000), 1)
    rst[1300:1303] = 1
    table["reset_pulse"] = (bits, mode, rst)

    # mode L to H and back, each change in the middle of a word
    bits, mode, rst = with_reset(rng.integers(0, 2, 4500), 0)
    mode[1100:2900] = 1
    table["mode_change"] = (bits, mode, rst)
    return table


def known_answer_misses(name, words):
    if name.startswith("ones_"):
        target = sinc3.FULL_SCALE
    elif name.startswith("zeros_"):
        target = -sinc3.FULL_SCALE
    else:
        return 0
    misses = np.count_nonzero(words.dout[sinc3.BLANK_WORDS:] != target)
    misses += np.count_nonzero(~words.valid[sinc3.BLANK_WORDS:])
    return int(misses)


def parse_run(name, text):
    """Counts from one vvp run: (words, compared, failures, unknown)."""
    summary = [SUMMARY.match(line) for line in text.splitlines()]
    summary = [match for match in summary if match]
    result = [RESULT.match(line) for line in text.splitlines()]
    result = [match for match in result if match]
    if len(summary) != 1 or len(result) != 1:
        raise BenchError(f"{name}: expected one summary and one result line, found {len(summary)} and {len(result)}")
    if summary[0].group(1) != name or result[0].group(1) != name:
        raise BenchError(f"{name}: result lines name another stream")
    words, compared = int(summary[0].group(3)), int(summary[0].group(4))
    failures, unknown = int(result[0].group(2)), int(result[0].group(3))
    return words, compared, failures, unknown


def compile_bench(folder, sources=SOURCES):
    image = os.path.join(folder, "gwasd2_sinc3_tb.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", image, *sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog not found") from None
    with open(os.path.join(folder, "iverilog.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_stream(image, folder, name, bits, mode, rst):
    words = sinc3.simulate(bits, mode, rst)
    stimulus = os.path.join(folder, f"{name}.stimulus.txt")
    expected = os.path.join(folder, f"{name}.words.txt")
    sinc3.write_stimulus(stimulus, bits, mode, rst)
    sinc3.write_words(expected, words)

    command = ["vvp", "-n", image, f"+stream={name}", f"+stimulus={stimulus}", f"+words={expected}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp not found") from None
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.vvp.log"), "w") as log:
        log.write(text)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {done.returncode}:\n{text}")

    count, compared, failures, unknown = parse_run(name, text)
    if count != len(words):
        raise BenchError(f"{name}: the bench read {count} words, the reference wrote {len(words)}")
    misses = known_answer_misses(name, words)
    for line in text.splitlines():
        if line.startswith(f"{name}: "):
            print(line)
    print(f"{name}: {len(bits)} edges, {len(words)} words ({int(words.valid.sum())} valid), "
          f"{compared} compared, {failures} failed, {unknown} unknown output bits, "
          f"{misses} reference words off full scale")
    return failures + misses, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--model-bits", nargs=2, default=MODEL_BITS, metavar=("MODE_L", "MODE_H"))
    args = parser.parse_args(argv)
    if not args.out:
        print("error: no run folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        os.makedirs(args.out, exist_ok=True)
        model_l = sinc3.read_bits(args.model_bits[0], count=MODEL_LENGTH)
        model_h = sinc3.read_bits(args.model_bits[1], count=MODEL_LENGTH)
        image = compile_bench(args.out)
        failures = 0
        unknown = 0
        for name, (bits, mode, rst) in streams(model_l, model_h).items():
            stream_failures, stream_unknown = run_stream(image, args.out, name, bits, mode, rst)
            failures += stream_failures
            unknown += stream_unknown
    except (BenchError, sinc3.Sinc3Error) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"CPU time: {cpu_seconds():.1f} s in the bench and its child processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
