"""Merges the parallel fingers of Magic's extraction into one MOSFET instance with nf fingers."""

import argparse
import os
import re
import sys

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "l")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mosfet(number, words):
    """Name, drain, gate, source, bulk, model and sizes of one extracted finger."""
    if len(words) < 6 or not MOSFET.match(words[5]):
        return None
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, separator, value = word.partition("=")
        key = key.lower()
        if not separator or key in values:
            raise MergeError(f"line {number}: cannot read {word!r}")
        if key not in SIZES + JUNCTIONS:
            # Magic writes one finger an instance; an nf or m here would be multiplied twice
            raise MergeError(f"line {number}: unexpected parameter {key!r}")
        try:
            values[key] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {word!r} is not a number") from None
    missing = [key for key in SIZES + JUNCTIONS if key not in values]
    if missing:
        raise MergeError(f"line {number}: {name} has no {', '.join(missing)}")
    if values["w"] <= 0 or values["l"] <= 0:
        raise MergeError(f"line {number}: {name} has no width or length")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "values": values}


def group_key(device):
    # drain and source are interchangeable, and fingers of one device share model, l and finger width
    values = device["values"]
    return (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
            round(values["w"], 6), round(values["l"], 6))


def merge(text):
    """The netlist with every group of parallel fingers written as one instance; returns it and the counts."""
    output = []
    groups = {}
    order = []
    subckt = 0
    fingers = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            output.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt += 1
        if head.startswith("x"):
            device = parse_mosfet(number, words)
            if device is not None:
                fingers += 1
                key = group_key(device)
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                    output.append(key)
                groups[key].append(device)
                continue
        output.append(line)
    if subckt != 1:
        raise MergeError(f"{subckt} subcircuits, not one")
    if fingers == 0:
        raise MergeError("no MOSFET in the netlist")
    if not any(isinstance(line, str) and line.lower().startswith(".ends") for line in output):
        raise MergeError("the subcircuit has no .ends")

    lines = []
    for line in output:
        lines.append(merged_line(groups[line]) if isinstance(line, tuple) else line)
    return "\n".join(lines) + "\n", fingers, len(order)


def merged_line(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        values = finger["values"]
        # a finger drawn the other way round brings its source junction to the drain net
        flipped = finger["drain"] != drain
        totals["ad"] += values["as" if flipped else "ad"]
        totals["pd"] += values["ps" if flipped else "pd"]
        totals["as"] += values["ad" if flipped else "as"]
        totals["ps"] += values["pd" if flipped else "ps"]
    count = len(fingers)
    width = first["values"]["w"] * count
    sizes = f"w={width:.6g} l={first['values']['l']:.6g} nf={count}"
    junctions = " ".join(f"{key}={totals[key]:.6g}" for key in JUNCTIONS)
    return f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} {sizes} {junctions}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's extraction, as signoff extract writes it")
    parser.add_argument("target", help="the merged netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.target)), exist_ok=True)
    with open(args.target, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {args.source}: {fingers} fingers as {devices} MOSFETs\n")
        handle.write(merged)
    print(f"{args.target}: {fingers} fingers as {devices} MOSFETs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
