import numpy as np
import pytest

from measure import open_loop
from measure.open_loop import OpenLoopError

PERIOD = 1e-6
STEP = 1e-9


def drift(offset1, offset2, cycles=256):
    both = open_loop.drifts(cycles) @ np.array([offset1, offset2])
    return both[:cycles], both[cycles:]


def test_offsets_known_answer():
    x1, x2 = drift(3e-6, -5e-6)
    offsets, x1_rms, x2_rms = open_loop.fit_offsets(x1, x2)
    assert offsets == pytest.approx([3e-6, -5e-6], rel=1e-6)
    assert x1_rms < 1e-12 and x2_rms < 1e-12


def test_first_offset_drifts_x2_quadratically():
    # 2.5 uV at the first integrator's input moves x1 by 1 uV a cycle and x2 by about 13 mV in 256 cycles
    x1, x2 = drift(2.5e-6, 0.0)
    assert x1[-1] == pytest.approx(1e-6 * 256)
    assert x2[-1] == pytest.approx(0.4e-6 * 255 * 256 / 2)
    assert 0.012 < x2[-1] < 0.014


def test_offsets_are_told_apart_and_signed():
    x1, x2 = drift(0.0, 4e-6)
    offsets, _, _ = open_loop.fit_offsets(x1, x2)
    assert abs(offsets[0]) < 1e-12
    assert offsets[1] == pytest.approx(4e-6)
    offsets, _, _ = open_loop.fit_offsets(-x1, -x2)
    assert offsets[1] == pytest.approx(-4e-6)


def test_remainder_is_measured_in_each_state():
    x1, x2 = drift(2e-6, 1e-6)
    alternating = 1e-4 * np.where(np.arange(256) % 2, 1.0, -1.0)
    _, x1_rms, x2_rms = open_loop.fit_offsets(x1 + alternating, x2)
    assert x1_rms == pytest.approx(1e-4, rel=0.02)
    assert x2_rms < 0.1 * x1_rms
    _, x1_rms, x2_rms = open_loop.fit_offsets(x1, x2 + 2 * alternating)
    assert x2_rms == pytest.approx(2e-4, rel=0.02)
    assert x1_rms < 0.1 * x2_rms


def test_garbled_states_are_refused():
    x1, x2 = drift(1e-6, 1e-6)
    with pytest.raises(OpenLoopError):
        open_loop.fit_offsets(x1, x2[:-1])
    broken = x2.copy()
    broken[10] = np.nan
    with pytest.raises(OpenLoopError):
        open_loop.fit_offsets(x1, broken)
    with pytest.raises(OpenLoopError):
        open_loop.fit_offsets(x1[:2], x2[:2])


def test_wrong_decisions_against_the_sign_of_x2():
    x2 = np.array([0.01, -0.01, 0.0005, -0.0005, 0.002, -0.002])
    assert open_loop.wrong_decisions(np.array([1, 0, 0, 1, 1, 0]), x2) == 0
    assert open_loop.wrong_decisions(np.array([0, 0, 0, 1, 1, 0]), x2) == 1
    assert open_loop.wrong_decisions(np.array([1, 1, 0, 1, 1, 0]), x2) == 1
    assert open_loop.wrong_decisions(np.array([0, 1, 1, 0, 0, 1]), x2) == 4
    assert open_loop.wrong_decisions(np.array([1, 0, 0, 1, -1, 0]), x2) == 1
    with pytest.raises(OpenLoopError):
        open_loop.wrong_decisions(np.array([1, 0]), x2)


def closed_run(bits, held_cycles=4):
    """A clock rising at (k + 0.5) periods, rst falling a quarter into the cycle after the held ones, and bit
    settling 100 ns after each fall."""
    cycles = len(bits)
    time = np.arange(0, (cycles + 0.6) * PERIOD, STEP)
    phase = ((time - 0.5 * PERIOD) % PERIOD) / PERIOD
    clk = np.where((time >= 0.5 * PERIOD) & (phase < 0.5), 1.8, 0.0)
    rst = np.where(time < (held_cycles + 0.75) * PERIOD, 1.8, 0.0)
    index = np.clip(np.floor((time - 1.1 * PERIOD) / PERIOD).astype(int), -1, cycles - 1)
    bit = np.where(index >= 0, 1.8 * np.asarray(bits)[np.maximum(index, 0)], 0.9)
    return {"time": time, "clk": clk, "rst": rst, "bit": bit, "vdd": np.full(len(time), 1.8)}


def test_recorded_bits_known_answer():
    pattern = [0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0]
    bits, edges, period = open_loop.recorded_bits(closed_run(pattern))
    assert period == pytest.approx(PERIOD)
    assert edges[0] == pytest.approx(0.5 * PERIOD + 1e-9, abs=2e-9)
    # the first four cycles are in reset, where the dac holds a bit of 1
    assert list(bits) == [1, 1, 1, 1] + pattern[4:]


def test_unresolved_bit_after_reset_is_refused():
    run = closed_run([0, 1, 1, 0, 0, 1, 0, 1])
    late = (run["time"] > 6.5 * PERIOD) & (run["time"] < 7.6 * PERIOD)
    run["bit"][late] = 0.9
    with pytest.raises(OpenLoopError):
        open_loop.recorded_bits(run)
    run = closed_run([0, 1, 1, 0, 0, 1])
    del run["rst"]
    with pytest.raises(OpenLoopError):
        open_loop.recorded_bits(run)


def pwl_points(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(body[index]), float(body[index + 1])) for index in range(0, len(body), 2)]


def test_drive_follows_the_bits_a_quarter_into_phase_one():
    edges = np.array([0.5, 1.5, 2.5, 3.5]) * PERIOD
    positive, negative = open_loop.drive_sources(np.array([1, 0, 0, 1]), edges, PERIOD).splitlines()
    assert positive.startswith("vdrivep drivep_s 0 ")
    assert negative.startswith("vdriven driven_s 0 ")
    points = pwl_points(positive)
    assert points[0] == (0.0, pytest.approx(0.95))
    assert points[1] == (pytest.approx(1.75 * PERIOD), pytest.approx(0.95))
    assert points[2] == (pytest.approx(1.75 * PERIOD + 2e-9), pytest.approx(0.85))
    assert points[-1] == (pytest.approx(3.75 * PERIOD + 2e-9), pytest.approx(0.95))
    assert len(points) == 5
    # the other side is the mirror, so a bit of 1 puts drivep above driven
    assert [volts for _, volts in pwl_points(negative)] == pytest.approx([0.85, 0.85, 0.95, 0.95, 0.85])
