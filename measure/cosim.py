"""Words of the decimator that runs inside the whole-modulator transient, against the numpy reference."""

import os
import re

import numpy as np

from measure import sinc3

WIDTH = 26
OUTPUTS = tuple(f"dout{index}" for index in range(WIDTH)) + ("valid",)
SAMPLE_FRACTION = 0.5
TIMESCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class CosimError(Exception):
    pass


def read_vcd(path):
    """One-bit signals of an ngspice eprvcd dump: name -> (change times in s, values '0', '1', 'x' or 'z')."""
    if not os.path.isfile(path):
        raise CosimError(f"no decimator dump at {path}")
    with open(path) as handle:
        text = handle.read()
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise CosimError(f"{path}: no $enddefinitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", header)
    if not scale or scale.group(2) not in TIMESCALES:
        raise CosimError(f"{path}: no readable $timescale")
    tick = int(scale.group(1)) * TIMESCALES[scale.group(2)]
    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", header):
        names[code] = name
    if not names:
        raise CosimError(f"{path}: no signals")
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    for number, line in enumerate(body.splitlines()[1:], start=1):
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * tick
            except ValueError:
                raise CosimError(f"{path}: garbled time {line!r}") from None
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in names:
            raise CosimError(f"{path}: unreadable change {line!r} after the definitions, line {number}")
        times, values = changes[names[code]]
        times.append(now)
        values.append(value)
    return changes


def value_at(change, instant):
    times, values = change
    index = np.searchsorted(times, instant, side="right") - 1
    return values[index] if index >= 0 else "x"


def word_at(changes, instant):
    """(dout as a signed integer or None if any bit is unknown, valid as 0, 1 or None)."""
    levels = [value_at(changes[name], instant) for name in OUTPUTS]
    valid = {"0": 0, "1": 1}.get(levels[-1])
    bits = levels[:-1]
    if any(level not in "01" for level in bits):
        return None, valid
    unsigned = sum(1 << index for index, level in enumerate(bits) if level == "1")
    return unsigned - (1 << WIDTH) if unsigned >= 1 << (WIDTH - 1) else unsigned, valid


def compare(changes, edges, bits, rst, mode, period):
    """Words of the run that differ from the reference, valid or not, and the number of words.

    The outputs are read half a period after each rising edge, where the bridges and the
    design have long settled and the next edge is still far. A word counts as wrong if it
    differs at its own edge or at any edge that should hold it, so a word put out where none
    is due is caught too.
    """
    missing = [name for name in OUTPUTS if name not in changes]
    if missing:
        raise CosimError(f"decimator dump lacks {', '.join(missing)}")
    reference = sinc3.simulate(bits, mode, rst)
    released = np.flatnonzero(np.asarray(rst) == 0)
    if len(released) == 0:
        raise CosimError("rst never falls at a clock edge")
    word_edges = set(int(edge) for edge in reference.edge)
    wrong = set()
    held = 0
    words = 0
    for index in range(int(released[0]), len(edges)):
        if index in word_edges:
            words += 1
            held = words
        expected = (int(reference.dout_after[index]), int(reference.valid_after[index]))
        if word_at(changes, edges[index] + SAMPLE_FRACTION * period) != expected:
            wrong.add(held)
    if words == 0:
        raise CosimError("no decimator word falls inside the run")
    return len(wrong), words
