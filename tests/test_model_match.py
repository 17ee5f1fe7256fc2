import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import modulator
from model import match, run
from model.match import MatchError

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parent.parent / "signoff" / "gwasd2.toml"


def record(ones_in_four, head=32):
    counted = [1 if index % 4 < ones_in_four else 0 for index in range(224)]
    return np.array([1] * head + counted)


def test_density_counts_cycles_33_to_256_only():
    assert match.counted_density(record(3)) == pytest.approx(0.75)
    assert match.counted_density(record(1)) == pytest.approx(0.25)
    early = record(1)
    early[:32] = 0
    assert match.counted_density(early) == pytest.approx(0.25)


def test_short_or_unresolved_record_is_refused():
    with pytest.raises(MatchError):
        match.counted_density(record(2)[:200])
    unresolved = record(2)
    unresolved[100] = -1
    with pytest.raises(MatchError):
        match.counted_density(unresolved)


def test_deck_takes_the_input_and_mode_l(tmp_path):
    deck = match.transient_deck(-0.2, "/h/header.spice", "/n/cells.spice")
    assert ".param vin=-0.2 mode=0" in deck
    assert deck.index(".include /h/header.spice") < deck.index(".include /n/cells.spice")
    assert 'sim_args=["sinc3.vvp"]' in deck
    assert "$ROOT" not in deck


# states where the next stage takes them

PERIOD = 1e-6
STEP = 0.5e-9


def synthetic_columns(cycles=256, end=None):
    """A run whose x1 settles in phase 2 and x2 in phase 1, each disturbed 5 ns after its phase ends."""
    first_start = 5.5 * PERIOD
    stop = first_start + cycles * PERIOD if end is None else end
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = ((time - 0.5 * PERIOD) % PERIOD) / PERIOD
    clk = np.where((time >= 0.5 * PERIOD) & (phase < 0.5), 1.8, 0.0)
    rst = np.where(time < 4.75 * PERIOD, 1.8, 0.0)
    cycle = np.floor((time - first_start) / PERIOD).astype(int)
    into = time - first_start - cycle * PERIOD
    x1_values = 0.01 * np.sin(np.arange(-1, cycles + 1))
    x2_values = 0.02 * np.cos(np.arange(-1, cycles + 1))
    early = into < 5e-9
    in_phase2 = into >= 0.5 * PERIOD + 5e-9
    # x1 takes cycle k's value in its phase 2 and holds it into the next cycle, then is disturbed in phase 1
    x1 = np.where(in_phase2, x1_values[cycle + 1], np.where(early, x1_values[cycle], 0.05))
    # x2 takes cycle k's value in its phase 1 and is kicked by 30 mV in phase 2
    x2 = np.where(early, x2_values[cycle] + 0.03, x2_values[cycle + 1] + np.where(in_phase2, 0.03, 0.0))
    columns = {"time": time, "clk": clk, "rst": rst, "vdd": np.full(len(time), 1.8),
               "x1p": 0.9 + x1 / 2, "x1n": 0.9 - x1 / 2, "x2p": 0.9 + x2 / 2, "x2n": 0.9 - x2 / 2}
    return columns, x1_values[1:cycles + 1], x2_values[1:cycles + 1]


def test_states_are_read_where_the_next_stage_takes_them():
    columns, x1_expected, x2_expected = synthetic_columns()
    x1, x2 = modulator.sampled_states(columns)
    assert np.allclose(x1, x1_expected, atol=1e-9)
    assert np.allclose(x2, x2_expected, atol=1e-9)


def test_swapped_sides_change_the_sign():
    columns, x1_expected, x2_expected = synthetic_columns()
    columns["x1p"], columns["x1n"] = columns["x1n"], columns["x1p"]
    x1, _ = modulator.sampled_states(columns)
    assert np.allclose(x1, -x1_expected, atol=1e-9)


def test_short_run_is_refused():
    columns, _, _ = synthetic_columns(end=(5.5 + 255.5) * PERIOD)
    with pytest.raises(modulator.MeasureError):
        modulator.sampled_states(columns)
    columns, _, _ = synthetic_columns(cycles=200)
    with pytest.raises(modulator.MeasureError):
        modulator.sampled_states(columns)


def test_rms_known_answer():
    assert match.rms(np.array([3.0, -3.0, 3.0, -3.0])) == pytest.approx(3.0)
    assert match.rms(np.array([1.0, 1.0, 1.0, 7.0])) == pytest.approx(math.sqrt(13.0))


# the model on recorded transistor runs

def recorded():
    runs = {}
    with open(CASES / "model_match_states_tt.txt") as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            vin, _, bit, x1, x2 = line.split()
            runs.setdefault(float(vin), []).append((int(bit), float(x1), float(x2)))
    return {vin: tuple(np.array(column) for column in zip(*rows)) for vin, rows in runs.items()}


def recorded_params():
    with open(CASES / "model_match_params_tt.json") as handle:
        return json.load(handle)


def bound(row):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def worst_state(runner, parameters, folder):
    worst = 0.0
    runs = recorded()
    assert sorted(runs) == sorted(match.INPUTS_V)
    for vin, (bits, x1, x2) in runs.items():
        assert len(bits) == 256
        _, x1_model, x2_model = match.state_run(runner, parameters, vin, bits, x1, x2, str(folder))
        worst = max(worst, match.rms(x1_model - x1[32:]), match.rms(x2_model - x2[32:]))
    return worst


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return run.build(str(tmp_path_factory.mktemp("verilator")), "verilator")


def test_recorded_runs_meet_the_state_rows(verilator, tmp_path):
    parameters = recorded_params()
    worst = worst_state(verilator, parameters, tmp_path)
    assert 1e3 * worst < bound("model_state")
    assert worst / (parameters["ratios"]["g1"] * run.FULL_SCALE_V) < bound("model_state_step")


def slipped(where, factor):
    parameters = recorded_params()
    holder = parameters
    for key in where[:-1]:
        holder = holder[key]
    holder[where[-1]] *= factor
    return parameters


# the offset fit takes up the mean part of OTA1's leak, so only a gain some 30 dB low shows in the states
@pytest.mark.parametrize("where, factor", [
    (("ratios", "g1"), 0.38 / 0.4),
    (("ratios", "g1"), 0.42 / 0.4),
    (("ratios", "g2"), 0.95),
    (("ratios", "g3"), 0.95),
    (("L", "ota1", "gain"), 0.03),
])
def test_a_slipped_parameter_fails_the_state_row(verilator, tmp_path, where, factor):
    assert 1e3 * worst_state(verilator, slipped(where, factor), tmp_path) > 2 * bound("model_state")


@pytest.mark.parametrize("offsets", [(1e-4, -5e-5), (-8e-5, 3e-5)])
def test_fitted_offsets_known_answer(verilator, tmp_path, offsets):
    parameters = recorded_params()
    bits, x1, x2 = recorded()[0.2]
    start = (x1[31], x2[31], int(bits[31]))
    overrides = {"noise": 0, "offset1": offsets[0], "offset2": offsets[1]}
    made = run.states(verilator, str(tmp_path / "made"), "L", bits[32:], parameters, dc=0.2, start=start,
                      overrides=overrides)
    x1[32:], x2[32:] = made
    found, x1_model, x2_model = match.state_run(verilator, parameters, 0.2, bits, x1, x2, str(tmp_path))
    assert found == pytest.approx(offsets, abs=1e-7)
    assert match.rms(x1_model - x1[32:]) < 1e-6
    assert match.rms(x2_model - x2[32:]) < 1e-6


# offset spread across the inputs

def test_spreads_known_answer():
    offsets = {-0.2: (1e-4, -6e-4), 0.0: (1.1e-4, 1.4e-4), 0.2: (0.9e-4, 1.9e-4)}
    assert match.spreads(offsets) == pytest.approx((2e-5, 7.9e-4))
    flipped = {vin: (second, first) for vin, (first, second) in offsets.items()}
    assert match.spreads(flipped) == pytest.approx((7.9e-4, 2e-5))


@pytest.mark.parametrize("offsets", [
    {0.2: (1e-4, 2e-4)},
    {-0.2: (1e-4, 2e-4), 0.2: (float("nan"), 2e-4)},
    {-0.2: (1e-4,), 0.2: (1e-4, 2e-4)},
])
def test_spreads_refuse_short_or_garbled_offsets(offsets):
    with pytest.raises(match.MatchError):
        match.spreads(offsets)


def test_an_input_gain_slip_shows_in_the_spread(verilator, tmp_path, monkeypatch):
    """A model whose input gain is 0.95 fitted to the recorded runs: its offsets take up 5 % of each input."""
    plusargs = run.plusargs_of
    monkeypatch.setattr(run, "plusargs_of", lambda params, mode: dict(plusargs(params, mode), gin=0.95))
    fitted = {}
    for vin, (bits, x1, x2) in recorded().items():
        fitted[vin], x1_model, _ = match.state_run(verilator, recorded_params(), vin, bits, x1, x2, str(tmp_path))
        assert fitted[vin][0] == pytest.approx(0.05 * vin, abs=5e-4)
        assert 1e3 * match.rms(x1_model - x1[32:]) < bound("model_state")
    spread1, _ = match.spreads(fitted)
    assert 1e3 * spread1 == pytest.approx(20.0, rel=0.05)
    assert 1e6 * spread1 > 100 * bound("model_offset1_spread")


def test_an_offset_fit_that_does_not_settle_fails(verilator, tmp_path, monkeypatch):
    monkeypatch.setattr(match, "FIT_ROUNDS", 1)
    bits, x1, x2 = recorded()[0.2]
    with pytest.raises(match.MatchError, match="did not settle"):
        match.state_run(verilator, recorded_params(), 0.2, bits, x1, x2, str(tmp_path))
