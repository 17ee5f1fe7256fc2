import numpy as np
import pytest

from measure import modulator
from measure.modulator import MeasureError

VDD = 1.8
PERIOD = 1e-6
RELEASE = 4.75 * PERIOD
FIRST_EDGE = 5.5 * PERIOD
POINTS_PER_CYCLE = 200


def waveform(bits, cycles=256, cm1=None, cm2=None, x1=0.1, x2=0.15, supply_current=50e-6):
    """Columns as the deck writes them: clock high in the first half of each cycle, bit set at the fall of p1."""
    total = FIRST_EDGE + cycles * PERIOD
    time = np.linspace(0.0, total, int(round(total / PERIOD)) * POINTS_PER_CYCLE + 1)
    phase = ((time - 0.5 * PERIOD) % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDD, 0.0)
    clk[time < 0.5 * PERIOD] = 0.0
    rst = np.where(time < RELEASE, VDD, 0.0)
    cycle = np.floor((time - FIRST_EDGE) / PERIOD).astype(int)
    bit = np.zeros(len(time))
    for index, value in enumerate(bits):
        decided = (cycle == index) & (phase >= 0.5) | (cycle == index + 1) & (phase < 0.5)
        bit[decided] = VDD * value
    shift1 = np.zeros(len(time)) if cm1 is None else cm1(cycle)
    shift2 = np.zeros(len(time)) if cm2 is None else cm2(cycle)
    columns = {
        "time": time,
        "clk": clk,
        "rst": rst,
        "bit": bit,
        "vdd": np.full(len(time), VDD),
        "vcm": np.full(len(time), 0.9),
        "vrefp_src": np.full(len(time), 1.1),
        "vrefn_src": np.full(len(time), 0.7),
        "vcm_src": np.full(len(time), 0.9),
        "x1p": 0.9 + x1 / 2 + shift1,
        "x1n": 0.9 - x1 / 2 + shift1,
        "x2p": 0.9 + x2 / 2 + shift2,
        "x2n": 0.9 - x2 / 2 + shift2,
        "cmfb1": np.full(len(time), VDD),
        "cmfb2": np.zeros(len(time)),
        "i(vvdd)": np.full(len(time), -supply_current),
        "i(vvrefp)": np.full(len(time), -1e-6),
        "i(vvrefn)": np.full(len(time), 1e-6),
        "i(vvcm)": np.zeros(len(time)),
    }
    return columns


def pattern(ones_in_four, cycles=256):
    base = [1 if index % 4 < ones_in_four else 0 for index in range(4)]
    return (base * (cycles // 4 + 1))[:cycles]


def test_density_of_known_pattern():
    result, bits, _, _ = modulator.figures(waveform(pattern(3)), vin=0.2)
    assert result["density"] == pytest.approx(0.75, abs=1e-9)
    assert result["density_error"] == pytest.approx(0.0, abs=1e-9)
    assert list(bits) == pattern(3)


def test_density_error_follows_sign_and_scale_of_input():
    result, *_ = modulator.figures(waveform(pattern(3)), vin=-0.2)
    assert result["density_error"] == pytest.approx(0.5, abs=1e-9)
    result, *_ = modulator.figures(waveform(pattern(3)), vin=0.1)
    assert result["density_error"] == pytest.approx(0.125, abs=1e-9)


def test_each_cycle_reads_its_own_decision():
    bits = [int(value) for value in np.random.default_rng(7).integers(0, 2, 256)]
    _, read, _, _ = modulator.figures(waveform(bits), vin=0.0)
    assert list(read) == bits


def test_truncated_record_fails():
    with pytest.raises(MeasureError):
        modulator.figures(waveform(pattern(2), cycles=200), vin=0.0)


def test_unresolved_bit_is_not_a_decision():
    columns = waveform(pattern(2))
    late = columns["time"] > FIRST_EDGE + 100.6 * PERIOD
    columns["bit"][late & (columns["time"] < FIRST_EDGE + 101.5 * PERIOD)] = 0.5 * VDD
    with pytest.raises(MeasureError):
        modulator.figures(columns, vin=0.0)


def test_swings_and_headroom():
    result, *_ = modulator.figures(waveform(pattern(2), x1=0.3, x2=0.5), vin=0.0)
    assert result["x1_swing_v"] == pytest.approx(0.15, abs=1e-9)
    assert result["x2_swing_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["headroom_v"] == pytest.approx(0.9 - 0.25, abs=1e-9)
    result, *_ = modulator.figures(waveform(pattern(2), x1=0.5, x2=0.3), vin=0.0)
    assert result["x1_swing_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["headroom_v"] == pytest.approx(0.9 - 0.25, abs=1e-9)


def test_swing_ignores_cycles_before_the_window():
    columns = waveform(pattern(2))
    early = columns["time"] < FIRST_EDGE + 31.5 * PERIOD
    columns["x1p"][early] = 1.5
    result, *_ = modulator.figures(columns, vin=0.0)
    assert result["x1_swing_v"] == pytest.approx(0.05, abs=1e-9)


def test_settle_takes_the_later_of_both_amplifiers():
    def late_until(last):
        return lambda cycle: np.where(cycle < last, 0.2, 0.0)

    result, *_ = modulator.figures(waveform(pattern(2), cm1=late_until(12), cm2=late_until(5)), vin=0.0)
    assert result["settle_cycles"] == 12
    result, *_ = modulator.figures(waveform(pattern(2), cm1=late_until(5), cm2=late_until(12)), vin=0.0)
    assert result["settle_cycles"] == 12
    result, *_ = modulator.figures(waveform(pattern(2)), vin=0.0)
    assert result["settle_cycles"] == 0


def test_small_common_mode_error_is_settled():
    result, *_ = modulator.figures(waveform(pattern(2), cm1=lambda cycle: np.full(cycle.shape, 0.04)), vin=0.0)
    assert result["settle_cycles"] == 0


def test_no_settle_figure_without_adverse_start():
    columns = waveform(pattern(2))
    columns["cmfb1"][:] = 0.6
    result, *_ = modulator.figures(columns, vin=0.0)
    assert result["cmfb_start_v"] == pytest.approx(1.2, abs=1e-9)
    assert "settle_cycles" not in result


def test_adverse_start_swaps_rails_for_negative_input():
    result, *_ = modulator.figures(waveform(pattern(1)), vin=-0.2)
    assert result["cmfb_start_v"] == pytest.approx(VDD, abs=1e-9)
    assert "settle_cycles" not in result


def test_power_counts_every_source_with_its_sign():
    result, *_ = modulator.figures(waveform(pattern(2), supply_current=50e-6), vin=0.0)
    assert result["power_uw"] == pytest.approx(1.8 * 50 + 1.1 - 0.7, rel=1e-6)


def test_reads_written_columns(tmp_path):
    columns = waveform(pattern(3))
    names = list(columns)
    header = ["time"] + [f"v(xdut.{name})" if name.startswith(("x", "cmfb")) else name if name.startswith("i(") else f"v({name})" for name in names[1:]]
    data = np.column_stack([columns[name] for name in names])
    path = tmp_path / "modulator.dat"
    np.savetxt(path, data, header=" ".join(header), comments="")
    read = modulator.read_columns(str(path))
    result, *_ = modulator.figures(read, vin=0.2)
    assert result["density"] == pytest.approx(0.75, abs=1e-9)


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(MeasureError):
        modulator.read_columns(str(tmp_path / "absent.dat"))
    path = tmp_path / "garbled.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        modulator.read_columns(str(path))
    path.write_text("time v(clk)\n0 0\n1e-9\n")
    with pytest.raises(MeasureError):
        modulator.read_columns(str(path))


def constant(offset):
    return lambda cycle: np.full(cycle.shape, offset)


def test_common_mode_error_keeps_value_and_sign():
    result, *_ = modulator.figures(waveform(pattern(2), cm1=constant(0.012)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(12.0, abs=1e-6)
    result, *_ = modulator.figures(waveform(pattern(2), cm2=constant(-0.007)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(-7.0, abs=1e-6)
    result, *_ = modulator.figures(waveform(pattern(2)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_common_mode_error_takes_the_larger_magnitude_of_both_amplifiers():
    result, *_ = modulator.figures(waveform(pattern(2), cm1=constant(-0.015), cm2=constant(0.010)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(-15.0, abs=1e-6)
    result, *_ = modulator.figures(waveform(pattern(2), cm1=constant(0.010), cm2=constant(-0.015)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(-15.0, abs=1e-6)
    result, *_ = modulator.figures(waveform(pattern(2), cm1=constant(0.004), cm2=constant(0.009)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(9.0, abs=1e-6)


def test_common_mode_error_counts_from_cycle_33():
    def until(last, before, after):
        return lambda cycle: np.where(cycle < last, before, after)

    result, *_ = modulator.figures(waveform(pattern(2), cm2=until(32, -0.2, 0.005)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(5.0, abs=1e-6)
    result, *_ = modulator.figures(waveform(pattern(2), cm2=until(33, -0.2, 0.005)), vin=0.0)
    assert result["cm_error_mv"] == pytest.approx(-200.0, abs=1e-6)


@pytest.mark.parametrize("name", ["x1n", "x2p", "vcm"])
def test_missing_column_fails(name):
    columns = waveform(pattern(2))
    del columns[name]
    with pytest.raises(MeasureError):
        modulator.figures(columns, vin=0.0)


def test_decimator_takes_each_edge_the_bit_decided_before_it():
    bits = [int(value) for value in np.random.default_rng(11).integers(0, 2, 256)]
    edges, taken, rst, period = modulator.decimator_inputs(waveform(bits))
    assert period == pytest.approx(PERIOD, abs=PERIOD / 100)
    released = int(np.flatnonzero(rst == 0)[0])
    assert edges[released] == pytest.approx(FIRST_EDGE, abs=PERIOD / 100)
    assert list(taken[released + 1:released + 256]) == bits[:255]


def test_decimator_bit_may_settle_in_reset_but_not_after():
    columns = waveform(pattern(2))
    in_reset = (columns["time"] > 0.3 * PERIOD) & (columns["time"] < 0.7 * PERIOD)
    columns["bit"][in_reset] = 0.5 * VDD
    _, taken, rst, _ = modulator.decimator_inputs(columns)
    assert rst[0] == 1 and taken[0] == 0
    late = (columns["time"] > 100.3 * PERIOD) & (columns["time"] < 100.7 * PERIOD)
    columns["bit"][late] = 0.5 * VDD
    with pytest.raises(MeasureError):
        modulator.decimator_inputs(columns)
