"""Chopper gate lines against the clock phases, for the modulator deck and the timing deck.

Each quad has a direct line and its complement (cid, cidb for the input quad) and a crossed line and its
complement (cix, cixb). A swap moves every one of the four lines once. Both halves of a quad must open the
old position before the new one closes, the input quad must be open before the output quad breaks and
stay open until it has made, and every edge must fall inside phase 1.
"""

import os
import sys

import numpy as np

from measure.modulator import MeasureError, crossings, read_columns

QUADS = {"input": "ci", "output": "co"}
LINES = tuple(prefix + suffix for prefix in QUADS.values() for suffix in ("d", "db", "x", "xb"))
DIRECT = 1
CROSSED = -1
OPEN = 0


def line_edges(time, value, level):
    """Times of every crossing of level, each with +1 for a rise and -1 for a fall, in time order."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    edges = [(float(t), 1) for t in rises] + [(float(t), -1) for t in falls]
    return sorted(edges)


def quad_state(columns, prefix, instants, level):
    """DIRECT, CROSSED or OPEN at each instant; any mix of gate and complement reads OPEN."""
    time = columns["time"]
    high = {suffix: np.interp(instants, time, columns[prefix + suffix]) > level for suffix in ("d", "db", "x", "xb")}
    direct = high["d"] & ~high["db"] & ~high["x"] & high["xb"]
    crossed = high["x"] & ~high["xb"] & ~high["d"] & high["db"]
    return np.where(direct, DIRECT, np.where(crossed, CROSSED, OPEN))


def swap_count(columns, instants, level):
    """Swaps between consecutive instants in which both quads move together and agree after.

    The states are read once a cycle, late in phase 1, so a quad that misses a swap, sits open, or
    disagrees with the other quad breaks the count.
    """
    inner = quad_state(columns, QUADS["input"], instants, level)
    outer = quad_state(columns, QUADS["output"], instants, level)
    agreed = (inner == outer) & (inner != OPEN)
    moved = inner[1:] != inner[:-1]
    return int(np.sum(agreed[1:] & agreed[:-1] & moved))


def all_edges(columns, level, after):
    """Every edge of the eight lines after a time, as (time, line, +1 or -1)."""
    time = columns["time"]
    found = []
    for line in LINES:
        found.extend((t, line, sign) for t, sign in line_edges(time, columns[line], level) if t > after)
    return sorted(found)


def edge_margin(columns, level, after):
    """Least time from p2d's fall to a chopper edge and from a chopper edge to p2's next rise.

    An edge in phase 2 gives a negative margin. None when no line moves.
    """
    time = columns["time"]
    edges = all_edges(columns, level, after)
    if not edges:
        return None
    p2d_falls = crossings(time, columns["p2d"], level, rising=False)
    p2_rises = crossings(time, columns["p2"], level, rising=True)
    least = np.inf
    for t, line, _ in edges:
        before = p2d_falls[p2d_falls <= t]
        if len(before) == 0:
            raise MeasureError(f"{line} moves at {t:.4g} s before any fall of p2d")
        start = before[-1]
        following = p2_rises[p2_rises > start]
        if len(following) == 0:
            raise MeasureError(f"{line} moves at {t:.4g} s after the last rise of p2")
        least = min(least, t - start, following[0] - t)
    return float(least)


def swap_timing(edges):
    """Margins of one swap of both quads, from its eight edges given as {line: (time, sign)}.

    Returns the least non-overlap gap of either quad on either half, and the two order margins: the output
    quad's first edge after the input quad is wholly open, and the input quad's first closing edge after
    the output quad has wholly made.
    """
    gaps = []
    opened = {}
    made = {}
    for name, prefix in QUADS.items():
        d, db, x, xb = (edges[prefix + suffix] for suffix in ("d", "db", "x", "xb"))
        if d[1] < 0:
            old, old_b, new, new_b = d, db, x, xb
        else:
            old, old_b, new, new_b = x, xb, d, db
        if old[1] != -1 or old_b[1] != 1 or new[1] != 1 or new_b[1] != -1:
            raise MeasureError(f"the {name} quad's lines do not swap as a pair of complements")
        gaps.append(new[0] - old[0])
        gaps.append(new_b[0] - old_b[0])
        opened[name] = (min(old[0], old_b[0]), max(old[0], old_b[0]))
        made[name] = (min(new[0], new_b[0]), max(new[0], new_b[0]))
    before_break = opened["output"][0] - opened["input"][1]
    after_make = made["input"][0] - made["output"][1]
    return min(gaps), before_break, after_make


def phase_one_windows(columns, level):
    """Each phase 1 as (start, end): from the last of its lines to switch on to the first to switch off."""
    time = columns["time"]
    ons = [crossings(time, columns["p1"], level, True), crossings(time, columns["p1d"], level, True),
           crossings(time, columns["p1b"], level, False), crossings(time, columns["p1db"], level, False)]
    offs = [crossings(time, columns["p1"], level, False), crossings(time, columns["p1d"], level, False),
            crossings(time, columns["p1b"], level, True), crossings(time, columns["p1db"], level, True)]
    windows = []
    for rise in ons[0]:
        starts = [edges[edges >= rise - 50e-9] for edges in ons]
        if any(len(edges) == 0 for edges in starts):
            break
        begin = max(float(edges[0]) for edges in starts)
        ends = [edges[edges > begin] for edges in offs]
        if any(len(edges) == 0 for edges in ends):
            break
        windows.append((begin, min(float(edges[0]) for edges in ends)))
    return windows


def phase_margin(columns, level, first, last):
    """The timing deck's figures: the least of every margin of the swaps in phase 1 windows first to last,
    and the number of those windows after which the quads disagree or sit open.

    Every window counted must hold exactly one swap of both quads.
    """
    windows = phase_one_windows(columns, level)
    if len(windows) < last:
        raise MeasureError(f"{len(windows)} phase 1 windows, not {last}")
    edges = all_edges(columns, level, windows[first - 1][0] - 100e-9)
    least = np.inf
    disagreements = 0
    for number in range(first, last + 1):
        begin, end = windows[number - 1]
        previous_end = windows[number - 2][1] if number > 1 else -np.inf
        next_begin = windows[number][0] if number < len(windows) else np.inf
        inside = [edge for edge in edges if previous_end < edge[0] < next_begin]
        lines = {}
        for t, line, sign in inside:
            if line in lines:
                raise MeasureError(f"{line} moves twice around phase 1 number {number}")
            lines[line] = (t, sign)
        if sorted(lines) != sorted(LINES):
            raise MeasureError(f"phase 1 number {number} holds no whole swap: {', '.join(sorted(lines)) or 'no edge'}")
        times = [t for t, _ in lines.values()]
        gap, before_break, after_make = swap_timing(lines)
        after = quad_state(columns, QUADS["input"], np.array([end - 1e-9]), level)[0]
        if after == OPEN or after != quad_state(columns, QUADS["output"], np.array([end - 1e-9]), level)[0]:
            disagreements += 1
        least = min(least, min(times) - begin, end - max(times), gap, before_break, after_make)
    return float(least), disagreements


def modulator_figures(columns, starts, period, first, last):
    """chop_swaps over cycles first to last, and chop_edge_ns when any line moves after cycle 1 starts."""
    missing = [name for name in ("p2", "p2d") + LINES if name not in columns]
    if missing:
        raise MeasureError(f"missing columns: {', '.join(missing)}")
    level = 0.5 * columns["vdd"][0]

    # late in phase 1, after every chopper edge of the cycle
    instants = starts[first - 2:last] + 0.45 * period
    result = {"chop_swaps": swap_count(columns, instants, level)}
    margin = edge_margin(columns, level, starts[0])
    if margin is not None:
        result["chop_edge_ns"] = 1e9 * margin
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = read_columns(os.path.join(folder, "chop.dat"))
        missing = [name for name in ("time", "vdd", "rst", "p1", "p1b", "p1d", "p1db") + LINES if name not in columns]
        if missing:
            raise MeasureError(f"missing columns: {', '.join(missing)}")
        level = 0.5 * columns["vdd"][0]
        margin, disagreements = phase_margin(columns, level, 2, 8)
        # with rst high at the end both quads must rest direct, which counts as one more window
        rested = quad_state(columns, QUADS["input"], columns["time"][-1:], level)[0]
        if rested != DIRECT or quad_state(columns, QUADS["output"], columns["time"][-1:], level)[0] != DIRECT:
            disagreements += 1
    except MeasureError as error:
        print(f"chopper timing: {error}", file=sys.stderr)
        return 1
    # a margin between quads that end in opposite states times no valid swap
    print(f"chop_disagreements = {disagreements}")
    if disagreements == 0:
        print(f"chop_phase_ns = {1e9 * margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
