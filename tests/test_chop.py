import numpy as np
import pytest

from measure import chop
from measure.modulator import MeasureError

VDD = 1.8
PERIOD = 1e-6
RISE = 0.2e-9
STEP = 0.05e-9

# phase 1 from 0 to 480 ns of each cycle, p1d 2 ns behind p1, phase 2 from 500 to 980 ns
PHASES = {"p1": (0.0, 480e-9), "p1d": (2e-9, 482e-9), "p2": (500e-9, 980e-9), "p2d": (502e-9, 982e-9)}

# one swap after p1 rises: input quad opens, output quad breaks and makes, input quad closes
TIMES = {"input_open": 10e-9, "output_break": 20e-9, "output_make": 30e-9, "input_close": 40e-9}


def pulse_train(time, spans, high_first=False):
    """A level that is high inside each (start, end) span, with linear edges of RISE."""
    points_t = [0.0]
    points_v = [VDD if high_first else 0.0]
    for start, end in spans:
        points_t += [start, start + RISE, end, end + RISE]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def levels(time, changes, start_high):
    """A line that toggles at each time in changes, with linear edges of RISE."""
    points_t = [0.0]
    points_v = [VDD if start_high else 0.0]
    value = points_v[0]
    for t in sorted(changes):
        points_t += [t, t + RISE]
        points_v += [value, VDD - value]
        value = VDD - value
    points_t.append(time[-1])
    points_v.append(value)
    return np.interp(time, points_t, points_v)


def columns_for(cycles=10, times=TIMES, swap_cycles=None, output_swapped=False, complement_lag=0.1e-9):
    time = np.arange(0.0, cycles * PERIOD + STEP / 2, STEP)
    columns = {"time": time, "vdd": np.full(len(time), VDD), "rst": np.zeros(len(time))}
    for name, (start, end) in PHASES.items():
        columns[name] = pulse_train(time, [(n * PERIOD + start, n * PERIOD + end) for n in range(cycles)])
        columns[name + "b"] = VDD - columns[name]
    swaps = range(1, cycles) if swap_cycles is None else swap_cycles
    for prefix, (opening, closing) in (("ci", ("input_open", "input_close")), ("co", ("output_break", "output_make"))):
        starts_direct = not (output_swapped and prefix == "co")
        direct_changes, crossed_changes = [], []
        state_direct = starts_direct
        for n in swaps:
            base = n * PERIOD
            if state_direct:
                direct_changes.append(base + times[opening])
                crossed_changes.append(base + times[closing])
            else:
                crossed_changes.append(base + times[opening])
                direct_changes.append(base + times[closing])
            state_direct = not state_direct
        columns[prefix + "d"] = levels(time, direct_changes, starts_direct)
        columns[prefix + "db"] = levels(time, [t + complement_lag for t in direct_changes], not starts_direct)
        columns[prefix + "x"] = levels(time, crossed_changes, not starts_direct)
        columns[prefix + "xb"] = levels(time, [t + complement_lag for t in crossed_changes], starts_direct)
    return columns


def test_phase_margin_of_known_swaps():
    # least: the first edge 8 ns after p1d, against gaps of 10 to 30 ns and order margins of 9.9 ns
    margin = chop.phase_margin(columns_for(), VDD / 2, 2, 8)[0]
    assert margin == pytest.approx(8e-9, abs=0.05e-9)


def test_phase_margin_takes_the_least_of_each_kind():
    late = dict(TIMES, input_close=33e-9)
    assert chop.phase_margin(columns_for(times=late), VDD / 2, 2, 8)[0] == pytest.approx(2.9e-9, abs=0.05e-9)
    early = dict(TIMES, output_break=12e-9)
    assert chop.phase_margin(columns_for(times=early), VDD / 2, 2, 8)[0] == pytest.approx(1.9e-9, abs=0.05e-9)
    tight = dict(TIMES, output_make=21.5e-9)
    assert chop.phase_margin(columns_for(times=tight), VDD / 2, 2, 8)[0] == pytest.approx(1.5e-9, abs=0.05e-9)


def test_output_quad_breaking_first_is_negative():
    swapped = dict(TIMES, input_open=20e-9, output_break=10e-9)
    assert chop.phase_margin(columns_for(times=swapped), VDD / 2, 2, 8)[0] < 0


def test_overlap_of_a_half_is_negative():
    # each complement 12 ns behind its gate: the pmos halves of the output quad overlap
    margin = chop.phase_margin(columns_for(complement_lag=12e-9), VDD / 2, 2, 8)[0]
    assert margin == pytest.approx(-2e-9, abs=0.05e-9)


def test_quads_that_disagree_are_counted():
    assert chop.phase_margin(columns_for(output_swapped=True), VDD / 2, 2, 8)[1] == 7
    assert chop.phase_margin(columns_for(), VDD / 2, 2, 8)[1] == 0


def test_divider_that_never_toggles_fails_and_counts_no_swap():
    still = columns_for(swap_cycles=[])
    with pytest.raises(MeasureError):
        chop.phase_margin(still, VDD / 2, 2, 8)
    starts = np.arange(10) * PERIOD
    result = chop.modulator_figures(still, starts, PERIOD, 3, 10)
    assert result == {"chop_swaps": 0}


def test_swap_count_and_edge_margin():
    columns = columns_for()
    starts = np.arange(10) * PERIOD
    result = chop.modulator_figures(columns, starts, PERIOD, 3, 10)
    assert result["chop_swaps"] == 8
    # p2d falls 18 ns before the next cycle, whose first chopper edge is 10 ns in
    assert result["chop_edge_ns"] == pytest.approx(28.0, abs=0.05)
    missed = columns_for(swap_cycles=[1, 2, 3, 4, 6, 7, 8, 9])
    assert chop.modulator_figures(missed, starts, PERIOD, 3, 10)["chop_swaps"] == 7
    disagree = columns_for(output_swapped=True)
    assert chop.modulator_figures(disagree, starts, PERIOD, 3, 10)["chop_swaps"] == 0


def test_edge_in_phase_two_is_negative():
    late = {name: value + 600e-9 for name, value in TIMES.items()}
    starts = np.arange(10) * PERIOD
    result = chop.modulator_figures(columns_for(times=late), starts, PERIOD, 3, 10)
    assert result["chop_edge_ns"] < 0


def test_missing_and_garbled_columns_fail(tmp_path):
    columns = columns_for(cycles=4)
    del columns["cox"]
    with pytest.raises(MeasureError):
        chop.modulator_figures(columns, np.arange(4) * PERIOD, PERIOD, 2, 4)
    path = tmp_path / "chop.dat"
    path.write_text("time v(cid)\n0 0\n1e-9 high\n")
    with pytest.raises(MeasureError):
        chop.read_columns(str(path))
