import os

import numpy as np
import pytest

from measure import stress
from measure.modulator import MeasureError

VDD = 1.8
SLOW = 1 / 256e3
FAST = SLOW / 4
RELEASE = 4.75 * SLOW
CHANGE = 165.5 * SLOW
POINTS_PER_CYCLE = 40
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return "".join(line.split()[1] for line in handle if line.strip())


def pattern(text, cycles):
    return (text * (cycles // len(text) + 1))[:cycles]


def record(bits, fast_cycles=336, mode_from=161, fast_ratio=4):
    """Columns as the deck writes them, and the cycle of each point: cycle 1 is the first rising clock edge after reset."""
    starts = [(0.0, 0.5 * SLOW, -5)] + [((index + 0.5) * SLOW, SLOW, index - 4) for index in range(165)]
    starts += [(CHANGE + index * SLOW / fast_ratio, SLOW / fast_ratio, 161 + index) for index in range(fast_cycles)]
    phase = np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE
    time = np.concatenate([start + period * phase for start, period, _ in starts] + [[starts[-1][0] + starts[-1][1]]])
    cycle = np.concatenate([np.full(POINTS_PER_CYCLE, number) for _, _, number in starts] + [[starts[-1][2]]])
    late = np.concatenate([phase >= 0.5 for _ in starts] + [[True]])

    decided = np.array([0] + [int(bit) for bit in bits] + [0])
    index = np.clip(np.where(late, cycle, cycle - 1), 0, len(decided) - 1)
    clk = np.where(late | (cycle == -5), 0.0, VDD)
    columns = {
        "time": time,
        "clk": clk,
        "rst": np.where(time < RELEASE, VDD, 0.0),
        "mode": np.where(cycle >= mode_from, VDD, 0.0),
        "bit": VDD * decided[index],
        "vdd": np.full(len(time), VDD),
        "vcm": np.full(len(time), 0.9),
        "x1p": np.full(len(time), 1.0),
        "x1n": np.full(len(time), 0.8),
        "x2p": np.full(len(time), 1.05),
        "x2n": np.full(len(time), 0.75),
    }
    return columns, cycle


def shift_common_mode(columns, cycle, prefix, cycles, offset):
    inside = np.isin(cycle, list(cycles))
    columns[prefix + "p"][inside] += offset
    columns[prefix + "n"][inside] += offset


def test_cases_hold_every_segment():
    for name in ("stress_recovered.txt", "stress_relapse.txt", "stress_unrecovered.txt"):
        assert len(case(name)) == stress.CYCLES == 496


def test_recovered_case():
    bits = case("stress_recovered.txt")
    result, read, starts, period = stress.figures(record(bits)[0])
    assert "".join(map(str, read)) == bits
    assert result["recovery_cycles"] == 16
    assert result["locked"] == 0
    assert result["mode_change_cycles"] == 0
    assert result["density_h_error"] == pytest.approx(0.0, abs=1e-12)
    assert result["recovery_h_cycles"] == 24
    assert result["locked_h"] == 0
    assert period[159] == pytest.approx(SLOW, rel=0.02)
    assert period[160] == pytest.approx(FAST, rel=0.02)


def test_recovery_waits_for_every_later_window():
    result, *_ = stress.figures(record(case("stress_relapse.txt"))[0])
    assert result["recovery_cycles"] == 48
    assert result["recovery_h_cycles"] == 100
    assert result["locked_h"] == 0


def test_no_recovery_reads_the_whole_segment():
    result, *_ = stress.figures(record(case("stress_unrecovered.txt"))[0])
    assert result["recovery_cycles"] == 80
    assert result["locked"] == 0
    assert result["recovery_h_cycles"] == 160
    assert result["locked_h"] == 1


def test_recovery_counts_to_the_window_start():
    bits = case("stress_recovered.txt")
    shorter = bits[:80] + "0" * 10 + pattern("10010010", 70) + bits[160:]
    result, *_ = stress.figures(record(shorter)[0])
    assert result["recovery_cycles"] == 6
    at_once = bits[:80] + pattern("10010010", 80) + bits[160:]
    result, *_ = stress.figures(record(at_once)[0])
    assert result["recovery_cycles"] == 0


def test_lock_needs_a_whole_window_after_the_step_back():
    bits = case("stress_recovered.txt")
    for zeros, expected in ((31, 0), (32, 1)):
        result, *_ = stress.figures(record(bits[:80] + "0" * zeros + pattern("10010010", 80 - zeros) + bits[160:])[0])
        assert result["locked"] == expected
    ones = bits[:200] + "1" * 32 + bits[232:]
    result, *_ = stress.figures(record(ones)[0])
    assert result["locked"] == 1


def test_density_after_the_change_takes_the_last_96_cycles_either_side():
    bits = case("stress_recovered.txt")
    early = bits[:160] + "1" * 32 + pattern("10010010", 96) + bits[288:]
    result, *_ = stress.figures(record(early)[0])
    assert result["density_h_error"] == pytest.approx(0.0, abs=1e-12)
    late = list(pattern("10010010", 96))
    high, low = late.copy(), late.copy()
    high[1] = high[2] = "1"
    low[0] = low[3] = "0"
    for changed in (high, low):
        result, *_ = stress.figures(record(bits[:192] + "".join(changed) + bits[288:])[0])
        assert result["density_h_error"] == pytest.approx(2 / 96, abs=1e-12)


def test_mode_change_takes_the_later_of_both_amplifiers():
    bits = case("stress_recovered.txt")
    for first, second in ((range(161, 166), range(161, 164)), (range(161, 164), range(161, 166))):
        columns, cycle = record(bits)
        shift_common_mode(columns, cycle, "x1", first, 0.2)
        shift_common_mode(columns, cycle, "x2", second, -0.2)
        result, *_ = stress.figures(columns)
        assert result["mode_change_cycles"] == 5


def test_mode_change_ignores_mode_l_and_small_errors():
    columns, cycle = record(case("stress_recovered.txt"))
    shift_common_mode(columns, cycle, "x1", range(100, 161), 0.2)
    shift_common_mode(columns, cycle, "x2", range(161, 200), 0.04)
    result, *_ = stress.figures(columns)
    assert result["mode_change_cycles"] == 0
    shift_common_mode(columns, cycle, "x1", [170], -0.06)
    result, *_ = stress.figures(columns)
    assert result["mode_change_cycles"] == 10


def test_held_window_needs_a_minority_decision():
    ones = np.ones(40, dtype=int)
    for vin in (0.35, 0.3625, 0.375):
        assert not np.any(stress.held_windows(ones, vin))
        assert not np.any(stress.held_windows(1 - ones, -vin))
    one_zero = ones.copy()
    one_zero[39] = 0
    assert list(stress.held_windows(one_zero, 0.375)) == [False] * 8 + [True]
    assert list(stress.held_windows(1 - one_zero, -0.375)) == [False] * 8 + [True]
    assert not np.any(stress.held_windows(1 - one_zero, 0.375))


def test_all_ones_at_the_return_to_plus_0_35_is_not_held():
    bits = case("stress_recovered.txt")
    tail = "1" * 128 + pattern("1111111111111110", 32)
    result, *_ = stress.figures(record(bits[:336] + tail)[0])
    assert result["recovery_h_cycles"] == 112
    result, *_ = stress.figures(record(bits[:336] + tail[:-32] + "1" * 32)[0])
    assert result["recovery_h_cycles"] == 160


def test_recovery_h_counts_to_the_window_start():
    bits = case("stress_recovered.txt")
    for ones, expected in ((16, 0), (17, 1), (40, 24), (41, 25)):
        tail = "1" * ones + pattern("1111111111111110", 160 - ones)
        result, *_ = stress.figures(record(bits[:336] + tail)[0])
        assert result["recovery_h_cycles"] == expected


def test_recovery_h_with_the_sign_swapped_never_recovers():
    bits = case("stress_recovered.txt")
    swapped = "".join("1" if bit == "0" else "0" for bit in bits[336:])
    result, *_ = stress.figures(record(bits[:336] + swapped)[0])
    assert result["recovery_h_cycles"] == 160
    assert result["locked_h"] == 0
    assert stress.recovery_of([int(bit) for bit in swapped], -0.35) == 24


def test_lock_h_reads_the_last_48_decisions():
    bits = case("stress_recovered.txt")
    for zero, expected in ((111, 1), (112, 0), (159, 0)):
        tail = ["1"] * 160
        tail[zero] = "0"
        result, *_ = stress.figures(record(bits[:336] + "".join(tail))[0])
        assert result["locked_h"] == expected
        assert result["recovery_h_cycles"] == (160 if zero < 128 else 128)


def test_each_segment_reads_alone():
    bits = case("stress_recovered.txt")
    alone, *_ = stress.figures(record(bits)[0])
    assert alone["locked"] == 0
    changed = bits[:288] + "0" * 48 + "1" * 160
    columns, cycle = record(changed)
    shift_common_mode(columns, cycle, "x1", range(289, 497), 0.3)
    columns["x1p"][np.isin(cycle, range(289, 497))] = VDD + 0.2
    result, *_ = stress.figures(columns)
    for name in ("recovery_cycles", "locked", "mode_change_cycles", "density_h_error", "rail_distance_v"):
        assert result[name] == alone[name]
    assert result["recovery_h_cycles"] == 160
    assert result["locked_h"] == 1
    assert result["rail_distance_h_v"] == pytest.approx(-0.2, abs=1e-9)

    relapse = case("stress_relapse.txt")
    result, *_ = stress.figures(record(relapse[:336] + bits[336:])[0])
    assert result["recovery_cycles"] == 48
    assert result["recovery_h_cycles"] == 24


def test_lock_reads_the_return_and_mode_h_only():
    bits = case("stress_recovered.txt")
    for start, expected in ((80, 1), (256, 1), (258, 0), (48, 0)):
        changed = bits[:start] + "1" * 32 + bits[start + 32:]
        result, *_ = stress.figures(record(changed)[0])
        assert result["locked"] == expected


def test_rail_distance_in_the_overload_only():
    columns, cycle = record(case("stress_recovered.txt"))
    columns["x1p"][np.isin(cycle, range(33, 81))] = VDD - 0.03
    columns["x2n"][np.isin(cycle, [32, 81])] = 0.001
    result, *_ = stress.figures(columns)
    assert result["rail_distance_v"] == pytest.approx(0.03, abs=1e-9)
    columns["x2n"][cycle == 80] = -0.08
    result, *_ = stress.figures(columns)
    assert result["rail_distance_v"] == pytest.approx(-0.08, abs=1e-9)
    assert result["rail_distance_h_v"] == pytest.approx(0.75, abs=1e-9)


def test_rail_distance_h_in_the_second_overload_only():
    columns, cycle = record(case("stress_recovered.txt"))
    columns["x2n"][np.isin(cycle, range(289, 337))] = 0.02
    columns["x1p"][np.isin(cycle, [288, 337])] = VDD + 0.1
    result, *_ = stress.figures(columns)
    assert result["rail_distance_h_v"] == pytest.approx(0.02, abs=1e-9)
    assert result["rail_distance_v"] == pytest.approx(0.75, abs=1e-9)
    columns["x1p"][cycle == 336] = VDD + 0.05
    result, *_ = stress.figures(columns)
    assert result["rail_distance_h_v"] == pytest.approx(-0.05, abs=1e-9)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        stress.figures(record(case("stress_recovered.txt")[:495], fast_cycles=335)[0])
    with pytest.raises(MeasureError):
        stress.figures(record(case("stress_recovered.txt")[:288], fast_cycles=128)[0])


def test_unresolved_decision_fails():
    columns, cycle = record(case("stress_recovered.txt"))
    columns["bit"][cycle == 250] = 0.5 * VDD
    with pytest.raises(MeasureError):
        stress.figures(columns)


def test_wrong_clock_or_mode_fails():
    bits = case("stress_recovered.txt")
    with pytest.raises(MeasureError):
        stress.figures(record(bits, fast_ratio=2)[0])
    with pytest.raises(MeasureError):
        stress.figures(record(bits, mode_from=170)[0])
    with pytest.raises(MeasureError):
        stress.figures(record(bits, mode_from=150)[0])


@pytest.mark.parametrize("name", ["mode", "x2p", "rst"])
def test_missing_column_fails(name):
    columns, _ = record(case("stress_recovered.txt"))
    del columns[name]
    with pytest.raises(MeasureError):
        stress.figures(columns)


def write(columns, folder):
    names = list(columns)
    header = ["time"] + [f"v(xdut.{name})" if name.startswith("x") else f"v({name})" for name in names[1:]]
    np.savetxt(folder / "stress.dat", np.column_stack([columns[name] for name in names]), header=" ".join(header), comments="")


def test_prints_figures_from_a_written_record(tmp_path, monkeypatch, capsys):
    write(record(case("stress_recovered.txt"))[0], tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 0
    printed = capsys.readouterr().out
    assert "\nrecovery_cycles = 16\n" in printed
    assert "\nlocked = 0\n" in printed
    assert "\nrecovery_h_cycles = 24\n" in printed
    assert "\nlocked_h = 0\n" in printed
    assert "\nrail_distance_h_v = 0.75\n" in printed
    assert "ones in each 32-cycle window from cycle 337 at +0.35 V: " + " ".join(["32"] * 24) + " 31 " in printed


def test_garbled_or_short_record_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with open(os.path.join(CASES, "stress_garbled.dat")) as source:
        (tmp_path / "stress.dat").write_text(source.read())
    assert stress.main() == 1
    write(record(case("stress_recovered.txt")[:450], fast_cycles=290)[0], tmp_path)
    assert stress.main() == 1
    (tmp_path / "stress.dat").unlink()
    assert stress.main() == 1
    assert " = " not in capsys.readouterr().out
