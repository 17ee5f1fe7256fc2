import copy
import math

import numpy as np
import pytest

from model import params, run
from model.params import ParamsError

FREQUENCY = np.logspace(-1, 6, 71)
WHITE = 35e-9**2
FLICKER = 3e-6**2
SLOPE = 0.85


def density(white=WHITE, flicker=FLICKER, slope=SLOPE):
    return np.sqrt(white + flicker * FREQUENCY**-slope)


# noise fit


def test_noise_fit_known_answer():
    white, flicker, slope, worst = params.fit_noise(FREQUENCY, density())
    assert white == pytest.approx(WHITE, rel=0.01)
    assert flicker == pytest.approx(FLICKER, rel=0.01)
    assert slope == pytest.approx(SLOPE, abs=0.002)
    assert worst < 0.01


def test_noise_fit_catches_factor_two():
    white, flicker, _, _ = params.fit_noise(FREQUENCY, density(flicker=2 * FLICKER))
    assert flicker == pytest.approx(2 * FLICKER, rel=0.02)
    assert white == pytest.approx(WHITE, rel=0.02)
    white, flicker, _, _ = params.fit_noise(FREQUENCY, density(white=2 * WHITE))
    assert white == pytest.approx(2 * WHITE, rel=0.02)
    assert flicker == pytest.approx(FLICKER, rel=0.02)


def test_noise_fit_other_slope():
    _, _, slope, _ = params.fit_noise(FREQUENCY, density(slope=1.1))
    assert slope == pytest.approx(1.1, abs=0.002)


@pytest.mark.parametrize("damage", ["nan", "negative", "falling", "short", "length"])
def test_noise_fit_refuses_garbled_spectra(damage):
    frequency = FREQUENCY.copy()
    values = density()
    if damage == "nan":
        values[10] = np.nan
    elif damage == "negative":
        values[10] = -values[10]
    elif damage == "falling":
        frequency[[10, 11]] = frequency[[11, 10]]
    elif damage == "short":
        frequency, values = frequency[:5], values[:5]
    else:
        values = values[:-1]
    with pytest.raises(ParamsError):
        params.fit_noise(frequency, values)


def test_noise_fit_refuses_a_spectrum_it_cannot_follow():
    values = density()
    values[40:45] *= 3
    with pytest.raises(ParamsError, match="off the spectrum"):
        params.fit_noise(FREQUENCY, values)


# log parsing

LOOP_LOG = """fx                  =  3.930110e+06
fx                  =  1.030198e+07
gain_db = 68.2156
ugf_mhz = 3.93011
phase 1 and 2 margins, deg: 76.4902 87.5245
phase 1, reset, cm crossings, Hz: 1.0302E+07 1.09501E+07 6.02014E+06 1.98336E+06
"""


def test_figures_are_read_once():
    figures = params.parse_figures(LOOP_LOG)
    assert params.need(figures, "gain_db", "log") == 68.2156
    assert params.need(figures, "ugf_mhz", "log") == 3.93011
    assert params.phase1_crossover(LOOP_LOG) == 1.0302e7


def test_missing_repeated_or_garbled_figures_fail():
    figures = params.parse_figures(LOOP_LOG + "pm_deg = abc\n")
    with pytest.raises(ParamsError, match="expected once"):
        params.need(figures, "fx", "log")
    with pytest.raises(ParamsError, match="expected once"):
        params.need(figures, "cm_pm_deg", "log")
    with pytest.raises(ParamsError, match="not a number"):
        params.need(figures, "pm_deg", "log")
    with pytest.raises(ParamsError, match="not finite"):
        params.need(params.parse_figures("gain_db = nan\n"), "gain_db", "log")
    with pytest.raises(ParamsError, match="no phase 1"):
        params.phase1_crossover("gain_db = 1\n")
    with pytest.raises(ParamsError, match="not a number"):
        params.phase1_crossover("phase 1, reset, cm crossings, Hz: x 1 2 3\n")


def test_tables_refuse_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency inoise_spectrum\n 1 2\n 2 3\n")
    assert params.read_table(str(good), 2).shape == (2, 2)
    bad = tmp_path / "bad.dat"
    bad.write_text(" frequency inoise_spectrum\n 1 2\n 2 x\n")
    with pytest.raises(ParamsError):
        params.read_table(str(bad), 2)
    with pytest.raises(ParamsError, match="columns"):
        params.read_table(str(good), 3)
    with pytest.raises(ParamsError, match="no simulation output"):
        params.read_table(str(tmp_path / "none.dat"), 2)


# slew and swing


def step_response(slew, sign=1.0, tau=40e-9, kick=0.5, step=0.5, clip=1.3, hard=1.7):
    """Differential output and summing-node error of one fixture, as the slew deck's columns."""
    time = np.concatenate([np.arange(0, 3e-6, 1e-9), np.arange(3e-6, 20e-6, 10e-9)])
    out = np.zeros(len(time))
    # kick, then slewing, then single-pole settling to -step
    start = params.STEP_END_S
    linear = slew * tau
    slew_end = start + (kick + step - linear) / slew
    for index, moment in enumerate(time):
        if moment < start:
            out[index] = kick * max(0.0, (moment - 50e-9) / 4e-9)
        elif moment < slew_end:
            out[index] = kick - slew * (moment - start)
        else:
            out[index] = -step + linear * math.exp(-(moment - slew_end) / tau)
    ramp = time >= params.RAMP_START_S
    out[ramp] = -np.minimum(step + 0.2e6 * (time[ramp] - params.RAMP_START_S), hard)
    summing = np.full(len(time), 4e-3)
    beyond = ramp & (np.abs(out) > clip)
    summing[beyond] += 0.5 * (np.abs(out[beyond]) - clip)
    return time, sign * out, -sign * summing


def fixture_columns(response):
    time, out, summing = response
    return [0.9 + out / 2, 0.9 - out / 2, 0.9 + summing / 2, 0.9 - summing / 2]


def slew_table(responses):
    time = responses[0][0]
    columns = [time]
    for response in responses:
        columns += fixture_columns(response)
    return np.column_stack(columns)


def test_slew_known_answer_and_factor_two():
    time, out, _ = step_response(3e6)
    assert params.slew_rate(time, out) == pytest.approx(3e6, rel=0.02)
    time, out, _ = step_response(6e6)
    assert params.slew_rate(time, out) == pytest.approx(6e6, rel=0.02)


def test_clip_known_answer():
    time, out, summing = step_response(3e6, clip=1.3)
    assert params.clip_level(time, out, summing) == pytest.approx(-1.32, abs=0.01)
    time, out, summing = step_response(3e6, sign=-1, clip=0.65)
    assert params.clip_level(time, out, summing) == pytest.approx(0.67, abs=0.01)


def test_clip_refuses_a_ramp_without_clip():
    time, out, summing = step_response(3e6, clip=5)
    with pytest.raises(ParamsError, match="no clip"):
        params.clip_level(time, out, summing)


def test_hard_clip_and_error_table_known_answer():
    time, out, summing = step_response(3e6, sign=-1, clip=1.3, hard=1.7)
    assert params.hard_clip(time, out) == pytest.approx(1.7, abs=1e-9)
    rows = params.error_table(time, out, summing, 1.32, 1.7)
    assert len(rows) == params.ERROR_POINTS
    assert rows[0][0] == pytest.approx(1.32) and rows[-1][0] == pytest.approx(1.7)
    # the ramp's error is 4 mV of drive, gone once the output stops, plus 0.5 (x - 1.3) beyond 1.3 V, read at
    # the first sample past each point, 2 mV of output apart
    for state, error in rows[:-1]:
        assert error == pytest.approx(0.5 * (state - 1.3), abs=1.1e-3)
    # the last sample before the flat sees half the ramp's slope, so half the drive stays in
    assert rows[-1][1] == pytest.approx(0.5 * (1.7 - params.CLIP_FLAT_V - 1.3), abs=4e-3)


def test_hard_clip_refuses_a_moving_or_short_ramp():
    time, out, summing = step_response(3e6, hard=5.0)
    with pytest.raises(ParamsError, match="still moves"):
        params.hard_clip(time, out)
    short = time <= 12e-6
    with pytest.raises(ParamsError, match="before its ramp ends"):
        params.hard_clip(time[short], out[short])


def test_error_table_refuses_an_error_that_does_not_grow():
    time, out, summing = step_response(3e6, clip=1.3, hard=1.7)
    with pytest.raises(ParamsError, match="does not grow"):
        params.error_table(time, out, -summing, -1.32, -1.7)


def test_slew_refuses_a_step_that_never_settles():
    time, out, _ = step_response(3e6)
    out[time > params.STEP_END_S + 20e-9] = 0.9
    with pytest.raises(ParamsError):
        params.slew_rate(time, out)


def test_slew_and_swing_pick_in_both_orders():
    slow_rise = step_response(2e6, sign=1, clip=1.2)
    fast_fall = step_response(4e6, sign=-1, clip=1.0)
    ota2_rise = step_response(1e6, sign=1, clip=1.1)
    ota2_fall = step_response(1.5e6, sign=-1, clip=1.25)
    for order in ((slow_rise, fast_fall), (fast_fall, slow_rise)):
        result = params.slew_and_swing(slew_table([*order, ota2_rise, ota2_fall]))
        assert result["ota1"]["slew_v_per_s"] == pytest.approx(2e6, rel=0.02)
        assert result["ota1"]["swing_low_v"] == pytest.approx(-1.22, abs=0.01)
        assert result["ota1"]["swing_high_v"] == pytest.approx(1.02, abs=0.01)
    for order in ((ota2_rise, ota2_fall), (ota2_fall, ota2_rise)):
        result = params.slew_and_swing(slew_table([slow_rise, fast_fall, *order]))
        assert result["ota2"]["slew_v_per_s"] == pytest.approx(1e6, rel=0.02)
        assert result["ota2"]["swing_low_v"] == pytest.approx(-1.12, abs=0.01)
        assert result["ota2"]["swing_high_v"] == pytest.approx(1.27, abs=0.01)


def test_swing_on_one_side_only_is_refused():
    rise = step_response(2e6, sign=1)
    with pytest.raises(ParamsError, match="either side"):
        params.slew_and_swing(slew_table([rise, rise, rise, rise]))


# comparator

PERIOD = 100e-9


def comparator_table(rising, falling, cycles=50, span=1e-3):
    """Ramp up then down, one decision a cycle with the given trip points."""
    time = np.arange(0, (2 * cycles + 2) * PERIOD, 1e-9)
    ramp = np.interp(time, [0, PERIOD, (cycles + 1) * PERIOD, (2 * cycles + 1) * PERIOD],
                     [-span, -span, span, -span])
    p1 = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    bit = np.zeros(len(time))
    state = 0.0
    for start in np.arange(PERIOD / 2, time[-1], PERIOD):
        decided = np.interp(start, time, ramp)
        state = 1.0 if decided > (falling if state else rising) else 0.0
        bit[(time >= start + 2e-9) & (time < start + PERIOD)] = 1.8 * state
    return np.column_stack([time, p1, ramp, bit, np.full(len(time), 1.8)])


def test_trip_points_known_answer():
    rising, falling = params.trip_points(comparator_table(100e-6, -60e-6), PERIOD)
    step = 2e-3 / 50
    assert abs(rising - 100e-6) <= step / 2 + 2e-6
    assert abs(falling + 60e-6) <= step / 2 + 2e-6
    assert rising > falling


def test_trip_points_track_a_shift():
    base = params.trip_points(comparator_table(0.0, 0.0), PERIOD)
    shifted = params.trip_points(comparator_table(400e-6, 400e-6), PERIOD)
    assert shifted[0] - base[0] == pytest.approx(400e-6, abs=40e-6)
    assert shifted[1] - base[1] == pytest.approx(400e-6, abs=40e-6)


def test_trip_points_refuse_a_flip_against_the_ramp():
    table = comparator_table(0.0, 0.0)
    falling_half = table[:, 0] > 51 * PERIOD
    table[falling_half, 3] = 1.8 - table[falling_half, 3]
    with pytest.raises(ParamsError, match="against"):
        params.trip_points(table, PERIOD)


def test_trip_points_refuse_missing_trips():
    with pytest.raises(ParamsError, match="both ways"):
        params.trip_points(comparator_table(2e-3, 1.5e-3), PERIOD)


# parameter file to model arguments

GOOD = {
    "temperature_c": 27.0,
    "cs1_f": 1e-12,
    "ratios": {"g1": 0.3998, "g2": 0.3994, "g3": 0.4},
    "comparator": {"offset_v": 1e-5, "hysteresis_v": 0.0},
    "L": {
        "ota1": {"gain": 2500.0, "loop_crossover_hz": 4e6, "slew_v_per_s": 2.7e6, "swing_high_v": 1.4,
                 "swing_low_v": -1.4, "clip_high_v": 1.7, "clip_low_v": -1.7,
                 "summing_error_high": [[1.4, 0.01], [1.6, 0.05], [1.7, 0.4]],
                 "summing_error_low": [[-1.4, -0.01], [-1.6, -0.05], [-1.7, -0.4]]},
        "ota2": {"gain": 1000.0, "loop_crossover_hz": 1.6e6, "slew_v_per_s": 1.1e6, "swing_high_v": 1.4,
                 "swing_low_v": -1.4, "clip_high_v": 1.7, "clip_low_v": -1.7,
                 "summing_error_high": [[1.4, 0.01], [1.6, 0.05], [1.7, 0.4]],
                 "summing_error_low": [[-1.4, -0.01], [-1.6, -0.05], [-1.7, -0.4]]},
        "noise": {"white_v2_per_hz": 1e-15, "flicker_v2_per_hz_at_1hz": 9e-12, "slope": 0.85,
                  "sampled_v": 6e-5},
    },
}


def test_plusargs_of_a_good_file():
    args = run.plusargs_of(GOOD, "L")
    assert args["tau1"] == pytest.approx(1 / (2 * math.pi * 4e6))
    assert args["kelvin"] == pytest.approx(300.15)
    assert args["low2"] == -1.7
    # each table starts from the linear error at the swing, 1.4 V / 2500
    rows = run.error_rows(GOOD, "L")
    assert [row[:3] for row in rows[:3]] == [(1, 1, 1.4), (1, 1, 1.6), (1, 1, 1.7)]
    assert [row[3] for row in rows[:3]] == pytest.approx([0.00056, 0.04056, 0.39056])
    assert [row[3] for row in rows[3:6]] == pytest.approx([-0.00056, -0.04056, -0.39056])
    assert (args["g1"], args["g2"], args["g3"]) == (0.3998, 0.3994, 0.4)


@pytest.mark.parametrize("path, value", [
    (("L", "ota1", "gain"), None),
    (("L", "noise", "slope"), "0.85"),
    (("cs1_f",), float("nan")),
    (("L", "ota2", "swing_low_v"), 0.3),
    (("L", "ota1", "clip_high_v"), 1.3),
    (("L", "ota2", "clip_low_v"), None),
    (("L", "noise", "sampled_v"), -1e-5),
    (("ratios", "g1"), None),
    (("ratios", "g3"), "0.4"),
    (("ratios", "g2"), 1.2),
])
def test_plusargs_refuse_garbled_files(path, value):
    table = copy.deepcopy(GOOD)
    holder = table
    for key in path[:-1]:
        holder = holder[key]
    if value is None:
        del holder[path[-1]]
    else:
        holder[path[-1]] = value
    with pytest.raises(run.ModelError):
        run.plusargs_of(table, "L")
    with pytest.raises(run.ModelError):
        run.plusargs_of(GOOD, "H")


@pytest.mark.parametrize("side, rows", [
    ("high", None),
    ("high", [[1.4, 0.01]]),
    ("low", [[-1.4, -0.01], [-1.6, float("nan")], [-1.7, -0.4]]),
    ("high", [[1.4, 0.01], [1.6], [1.7, 0.4]]),
    ("high", [[1.4, 0.01], [1.6, 0.5], [1.7, 0.4]]),
    ("high", [[1.45, 0.01], [1.6, 0.05], [1.7, 0.4]]),
    ("low", [[-1.4, -0.01], [-1.6, -0.05], [-1.65, -0.4]]),
    ("low", "garbled"),
])
def test_error_tables_refuse_garbled_files(side, rows):
    table = copy.deepcopy(GOOD)
    if rows is None:
        del table["L"]["ota2"][f"summing_error_{side}"]
    else:
        table["L"]["ota2"][f"summing_error_{side}"] = rows
    run.plusargs_of(table, "L")
    with pytest.raises(run.ModelError):
        run.error_rows(table, "L")


# ngspice runs

class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


@pytest.mark.parametrize("log, refused", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", True),
    ("Error: unknown subckt: gwasd2_ota9\n", True),
])
def test_deck_log_is_judged(tmp_path, monkeypatch, log, refused):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "probe.sp").write_text("probe deck\n.include @HEADER@\n.end\n")
    monkeypatch.setattr(params, "DECKS", str(decks))
    monkeypatch.setattr(params.subprocess, "run", lambda *args, **kwargs: Finished(log))
    run = lambda: params.ngspice(str(tmp_path / "run"), "probe.sp", {"HEADER": "h.spice"})
    if refused:
        with pytest.raises(params.ParamsError):
            run()
    else:
        assert run() == log


# capacitor ratios and the noise estimate from the benches' own decks

RATIO_LOGS = {
    "integrator1.sp": "16 steps: 0 undecided dac gates, 0 repeated bits, x1 after them 0.01 V\ng1 = 0.3998\n",
    "integrator2.sp": "g2 = 0.3994\ng3 = 0.4001\n",
}


@pytest.fixture
def benches(tmp_path, monkeypatch):
    """A project root whose benches/ holds both ratio decks, with ngspice's log given by the test."""
    (tmp_path / "benches").mkdir()
    for deck in RATIO_LOGS:
        (tmp_path / "benches" / deck).write_text(f"{deck} title\n.param mode=1\n.end\n")
    monkeypatch.setattr(params, "ROOT", str(tmp_path))
    logs = dict(RATIO_LOGS)

    def fake_run(command, cwd, **kwargs):
        return Finished(logs[command[-1]])

    monkeypatch.setattr(params.subprocess, "run", fake_run)
    return tmp_path, logs


def test_ratios_known_answer(benches):
    root, _ = benches
    values = {"HEADER": "/h/header.spice", "NETLIST": "/n/cells.spice"}
    assert params.ratios(str(root / "work"), values) == {"g1": 0.3998, "g2": 0.3994, "g3": 0.4001}
    deck = (root / "work" / "integrator1" / "integrator1.sp").read_text().splitlines()
    assert deck[:3] == ["integrator1.sp title", ".include /h/header.spice", ".include /n/cells.spice"]


@pytest.mark.parametrize("deck, log, message", [
    ("integrator1.sp", "no figure: the dac did not alternate\n", "printed g1 0 times"),
    ("integrator2.sp", "g2 = 0.3994\n", "printed g3 0 times"),
    ("integrator2.sp", "g2 = 0.3994\ng3 = nan\n", "not finite"),
    ("integrator2.sp", "g2 = 0.3994\ng3 = 0.4001\ng3 = 0.4001\n", "2 times"),
    ("integrator2.sp", "g2 = -0.4\ng3 = 0.4001\n", "out of range"),
    ("integrator1.sp", "Note: Transient op started\ng1 = 0.3998\n", "fell back to a transient"),
])
def test_ratios_refuse_a_missing_or_garbled_figure(benches, deck, log, message):
    root, logs = benches
    logs[deck] = log
    with pytest.raises(ParamsError, match=message):
        params.ratios(str(root / "work"), {"HEADER": "h", "NETLIST": "n"})


def test_ratios_fail_without_their_decks(benches):
    root, _ = benches
    (root / "benches" / "integrator2.sp").unlink()
    with pytest.raises(ParamsError, match="benches/integrator2.sp is missing"):
        params.ratios(str(root / "work"), {"HEADER": "h", "NETLIST": "n"})


def test_bench_deck_sets_only_parameters_that_the_deck_leaves_open(benches):
    root, _ = benches
    (root / "benches" / "noise.sp").write_text("noise title\nvmodes modes 0 {mode*vdd}\n.end\n")
    lines = params.bench_deck("noise.sp", "h.spice", "n.spice", {"mode": 0}).splitlines()
    assert lines[:4] == ["noise title", ".include h.spice", ".include n.spice", ".param mode=0"]
    with pytest.raises(ParamsError, match="sets mode itself"):
        params.bench_deck("integrator1.sp", "h.spice", "n.spice", {"mode": 0})
