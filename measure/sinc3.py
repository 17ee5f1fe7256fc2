"""Cycle-exact reference of rtl/gwasd2_sinc3.sv."""

from dataclasses import dataclass

import numpy as np

WIDTH = 26
RATIOS = (256, 128)
SHIFTS = (0, 3)
BLANK_WORDS = 3
FULL_SCALE = 1 << 24

MASK = (1 << WIDTH) - 1
HALF = 1 << (WIDTH - 1)


class Sinc3Error(Exception):
    pass


@dataclass
class Words:
    """Words the comb stage writes, valid or not, and the register values after every edge."""

    edge: np.ndarray
    dout: np.ndarray
    valid: np.ndarray
    dout_after: np.ndarray
    valid_after: np.ndarray

    def __len__(self):
        return len(self.edge)


def wrap(values):
    return ((np.asarray(values, dtype=np.int64) + HALF) & MASK) - HALF


def binary(name, values, count):
    array = np.asarray(values)
    if array.ndim == 0:
        array = np.full(count, array)
    if array.ndim != 1 or len(array) != count:
        raise Sinc3Error(f"{name}: expected a scalar or {count} values, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise Sinc3Error(f"{name}: not numeric ({array.dtype})")
    bad = ~((array == 0) | (array == 1))
    if np.any(bad):
        first = int(np.flatnonzero(bad)[0])
        raise Sinc3Error(f"{name}: value {array[first]!r} at edge {first}, only 0 and 1 allowed")
    return array.astype(bool)


def integrate_from_zero(steps):
    # three registers in a chain, each adding the previous one's old value
    integ1 = np.cumsum(steps)
    integ2 = np.cumsum(np.concatenate(([0], integ1[:-1])))
    integ3 = np.cumsum(np.concatenate(([0], integ2[:-1])))
    return np.concatenate(([0], integ3[:-1]))


def simulate(bits, mode=0, rst=0):
    """Run the decimator over one input per rising edge.

    Edge 0 starts from the reset state, with mode[0] taken as the mode seen during reset.
    """
    bits_array = np.asarray(bits)
    if bits_array.ndim != 1 or len(bits_array) == 0:
        raise Sinc3Error(f"bits: expected a non-empty 1-D stream, got shape {bits_array.shape}")
    count = len(bits_array)
    bit = binary("bits", bits_array, count)
    mode_h = binary("mode", mode, count)
    reset = binary("rst", rst, count)
    edges = np.arange(count)

    # integrators, cleared by every reset edge
    integ3_before = np.zeros(count, dtype=np.int64)
    steps = np.where(bit, 1, -1).astype(np.int64)
    running = np.flatnonzero(~reset)
    if len(running):
        starts = running[np.flatnonzero(np.diff(running, prepend=-2) != 1)]
        ends = running[np.flatnonzero(np.diff(running, append=count + 1) != 1)] + 1
        for start, end in zip(starts, ends):
            integ3_before[start:end] = integrate_from_zero(steps[start:end])

    # counter restarts on reset and on a change of mode
    changed = np.concatenate(([False], mode_h[1:] != mode_h[:-1]))
    restart = reset | changed
    last_restart = np.maximum.accumulate(np.where(restart, edges, -1))
    since = edges - last_restart
    ratio = np.where(mode_h, RATIOS[1], RATIOS[0])
    written = ~restart & (since % ratio == 0)
    word_edge = np.flatnonzero(written)
    word_valid = since[word_edge] // ratio[word_edge] > BLANK_WORDS

    # combs advance once a word and clear on reset
    word_dout = np.zeros(len(word_edge), dtype=np.int64)
    segment = np.searchsorted(np.flatnonzero(reset), word_edge, side="right")
    boundaries = np.flatnonzero(np.diff(segment)) + 1
    for members in np.split(np.arange(len(word_edge)), boundaries):
        samples = integ3_before[word_edge[members]]
        comb3 = wrap(np.diff(np.concatenate(([0, 0, 0], samples)), n=3))
        shift = np.where(mode_h[word_edge[members]], SHIFTS[1], SHIFTS[0])
        word_dout[members] = wrap(comb3 << shift)

    # registers after every edge
    source = np.full(count, -1)
    source[reset] = len(word_edge)
    source[word_edge] = np.arange(len(word_edge))
    latest = np.maximum.accumulate(np.where(source >= 0, edges, -1))
    table = np.concatenate((word_dout, [0]))
    dout_after = np.where(latest >= 0, table[source[np.maximum(latest, 0)]], 0)
    valid_after = np.zeros(count, dtype=bool)
    valid_after[word_edge[word_valid]] = True

    return Words(word_edge, word_dout, word_valid, dout_after, valid_after)


def read_bits(path, count=None, per_line=64):
    """Bitstream file: a first line starting with '#', then '0' and '1' characters, per_line to a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Sinc3Error(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#"):
        raise Sinc3Error(f"{path}: the first line must be a comment starting with '#'")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body:
        raise Sinc3Error(f"{path}: no bits")
    for number, line in enumerate(body, start=2):
        if line.strip("01") or not line:
            raise Sinc3Error(f"{path}:{number}: only '0' and '1' are allowed: {line[:40]!r}")
        if len(line) != per_line and number != len(body) + 1:
            raise Sinc3Error(f"{path}:{number}: {len(line)} bits, expected {per_line}")
    bits = np.frombuffer("".join(body).encode(), dtype=np.uint8) - ord("0")
    if count is not None and len(bits) != count:
        raise Sinc3Error(f"{path}: {len(bits)} bits, expected {count}")
    return bits.astype(np.int64)


def write_stimulus(path, bits, mode, rst):
    count = len(bits)
    columns = np.column_stack([
        np.asarray(bits, dtype=np.int64),
        binary("mode", mode, count).astype(np.int64),
        binary("rst", rst, count).astype(np.int64),
    ])
    with open(path, "w") as handle:
        handle.write(f"{count}\n")
        np.savetxt(handle, columns, fmt="%d")


def write_words(path, words):
    with open(path, "w") as handle:
        handle.write(f"{len(words)}\n")
        np.savetxt(handle, np.column_stack([words.edge, words.dout, words.valid.astype(np.int64)]), fmt="%d")
