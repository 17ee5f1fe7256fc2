import json
import os

import pytest

from model import recovery, run

RECORDED = os.path.join(os.path.dirname(__file__), "cases", "model_match_params_tt.json")
CLIP = {"high1": 1.7, "low1": -1.7, "high2": 1.7, "low2": -1.7}


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return run.build(str(tmp_path_factory.mktemp("verilator")), "verilator")


def recorded():
    with open(RECORDED) as handle:
        return json.load(handle)


def test_scenarios_are_the_stress_segments():
    assert recovery.SCENARIOS["L"] == ((32, 0.1), (48, -0.6), (80, -0.1))
    assert recovery.SCENARIOS["H"] == ((128, -0.1), (48, 0.6), (160, 0.35))


@pytest.mark.parametrize("mode", ["L", "H"])
@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_blocks_clipped_at_1_7_v_known_answer(verilator, tmp_path, mode, sign):
    # both integrators sit at 1.7 V when the input returns to +0.35 V, so x1 falls 0.02 V a cycle and x2 stays
    # clipped while x1 is above G3 VREF = 0.16 V, 77 cycles; x2 then falls 0.004 k (k + 1) V in k cycles and
    # crosses zero at k = 21, so the first zero is decision 98 of the return and window 67 the first to hold it
    levels = ((48, 0.6 * sign), (160, 0.35 * sign))
    cycles, first, locked = recovery.recovery(verilator, str(tmp_path), mode, levels, None, CLIP)
    assert first == 98
    assert cycles == 67
    assert locked == 0


def test_ideal_blocks_without_a_clip_stay_in_overload(verilator, tmp_path):
    # x1 winds up to 4.16 V in 48 cycles and would take 200 cycles at 0.02 V a cycle to come down to 0.16 V
    cycles, first, locked = recovery.recovery(verilator, str(tmp_path), "H", ((48, 0.6), (160, 0.35)), None)
    assert (cycles, first, locked) == (160, 160, 1)


def test_the_return_alone_is_read(verilator, tmp_path):
    bits = recovery.return_decisions(verilator, str(tmp_path), "L", ((48, 0.6), (160, 0.35)), None, CLIP)
    assert len(bits) == 160
    assert bits[:98].all() and bits[98] == 0
    assert not os.listdir(tmp_path)


def test_noise_is_off_whatever_the_overrides(verilator, tmp_path):
    parameters = recorded()
    levels = recovery.SCENARIOS["H"]
    first = recovery.return_decisions(verilator, str(tmp_path), "H", levels, parameters)
    again = recovery.return_decisions(verilator, str(tmp_path), "H", levels, parameters, {"noise": 1})
    assert (first == again).all()


def test_bench_writes_the_curve_and_prints_both_figures(verilator, tmp_path, capsys):
    figures = recovery.bench(verilator, None, str(tmp_path), CLIP)
    printed = capsys.readouterr().out
    assert "\nmodel_recovery_l_cycles = " in printed
    assert "\nmodel_recovery_h_cycles = 67\n" in printed
    assert figures["model_recovery_h_cycles"] == 67
    with open(tmp_path / recovery.CSV_FILE) as handle:
        lines = handle.read().splitlines()
    assert lines[0] == recovery.CSV_HEADER
    assert len(lines) == 1 + 2 * 2 * 7
    assert "L,+0.35,67,98,0" in lines and "H,-0.35,67,98,0" in lines
    levels = sorted({line.split(",")[1] for line in lines[1:]}, key=float)
    assert levels[0] == "-0.35" and levels[-1] == "+0.35" and len(levels) == 14


@pytest.mark.parametrize("where, value", [("ota1.swing_high_v", None), ("ota2.gain", "high"),
                                          ("ota1.swing_low_v", float("nan"))])
def test_missing_or_garbled_parameter_fails(verilator, tmp_path, where, value):
    parameters = recorded()
    ota, key = where.split(".")
    if value is None:
        del parameters["H"][ota][key]
    else:
        parameters["H"][ota][key] = value
    with pytest.raises(run.ModelError):
        recovery.recovery(verilator, str(tmp_path), "H", recovery.SCENARIOS["H"], parameters)


def test_garbled_or_missing_parameter_file_fails(tmp_path, capsys):
    garbled = tmp_path / "model_params.json"
    garbled.write_text('{"corner": "tt", "L": ')
    assert recovery.main(["--params", str(garbled), "--out", str(tmp_path / "out")]) == 1
    assert recovery.main(["--params", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 1
    printed = capsys.readouterr().out
    assert " = " not in printed
    assert not os.path.exists(tmp_path / "out" / recovery.CSV_FILE)
