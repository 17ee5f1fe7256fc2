import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure import sndr
from model import bench, params, run

CASES = Path(__file__).parent / "cases"
FS_L, BAND_L = sndr.MODES["L"]
LENGTH = 2**20
TONE_HZ = bench.TONE_BIN * FS_L / LENGTH


def counted_hz(length=LENGTH, sample_rate=FS_L, low_hz=0.5, high_hz=BAND_L, tone_hz=TONE_HZ):
    bin_hz = sample_rate / length
    lower = max(sndr.LOBE_BINS + 1, math.ceil(low_hz / bin_hz))
    upper = math.floor(high_hz / bin_hz)
    return (upper - lower + 1 - (2 * sndr.LOBE_BINS + 1)) * bin_hz


def white(sigma, seed=11, tone=0.5):
    rng = np.random.default_rng(seed)
    time = np.arange(LENGTH)
    return tone * np.sin(2 * np.pi * TONE_HZ * time / FS_L + 0.2) + sigma * rng.standard_normal(LENGTH)


def test_band_power_known_answer():
    expected = 1e-4 * counted_hz() / (FS_L / 2)
    assert bench.band_power(white(1e-2), FS_L, 0.5, BAND_L, TONE_HZ) == pytest.approx(expected, rel=0.05)


def test_band_power_catches_a_factor_two_and_leaves_the_tone_out():
    base = bench.band_power(white(1e-2), FS_L, 0.5, BAND_L, TONE_HZ)
    assert bench.band_power(white(2e-2), FS_L, 0.5, BAND_L, TONE_HZ) / base == pytest.approx(4.0, rel=0.05)
    assert bench.band_power(white(1e-2, tone=0.9), FS_L, 0.5, BAND_L, TONE_HZ) == pytest.approx(base, rel=0.01)


def test_band_power_counts_only_the_band():
    # noise above the band edge only
    rng = np.random.default_rng(3)
    spectrum = np.fft.rfft(rng.standard_normal(LENGTH))
    frequency = np.fft.rfftfreq(LENGTH, 1 / FS_L)
    spectrum[frequency < 2 * BAND_L] = 0
    high = np.fft.irfft(spectrum, LENGTH)
    assert bench.band_power(high, FS_L, 0.5, BAND_L, TONE_HZ) < 1e-6 * np.var(high)


@pytest.mark.parametrize("samples, tone_hz", [
    (white(1e-2)[:512], TONE_HZ),
    (np.where(np.arange(LENGTH) == 7, np.nan, white(1e-2)), TONE_HZ),
    (white(1e-2), 2 * BAND_L),
    (white(1e-2), 0.7),
])
def test_band_power_refuses_garbled_records(samples, tone_hz):
    with pytest.raises(sndr.SndrError):
        bench.band_power(samples, FS_L, 0.5, BAND_L, tone_hz)


def test_noise_of_known_answer_and_order():
    quiet = 3e-9
    loud = quiet + (10e-6 / run.FULL_SCALE_V) ** 2
    assert bench.noise_of(loud, quiet) == pytest.approx(10e-6)
    with pytest.raises(sndr.SndrError):
        bench.noise_of(quiet, loud)
    with pytest.raises(sndr.SndrError):
        bench.noise_of(float("nan"), quiet)


QUIET_OTAS = {"gain": 1e6, "loop_crossover_hz": 1e9, "slew_v_per_s": 1e12, "swing_high_v": 1.4,
              "swing_low_v": -1.4, "clip_high_v": 1.7, "clip_low_v": -1.7,
              "summing_error_high": [[1.4, 0.01], [1.7, 0.4]], "summing_error_low": [[-1.4, -0.01], [-1.7, -0.4]]}


def quiet_params(white_v2_per_hz):
    section = {"ota1": dict(QUIET_OTAS), "ota2": dict(QUIET_OTAS),
               "noise": {"white_v2_per_hz": white_v2_per_hz, "flicker_v2_per_hz_at_1hz": 0.0, "slope": 1.0,
                         "sampled_v": 0.0}}
    # a huge cs1 leaves no kT/C
    return {"corner": "test", "temperature_c": 27.0, "cs1_f": 1.0, "L": section,
            "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0},
            "ratios": {"g1": 0.4, "g2": 0.4, "g3": 0.4}}


def test_model_noise_returns_the_noise_put_in(verilator, tmp_path):
    density = 1e-6**2
    expected = math.sqrt(density * (BAND_L - 0.5))
    value = bench.model_noise(verilator, quiet_params(density), "L", str(tmp_path))
    assert 20 * math.log10(value / expected) == pytest.approx(0.0, abs=0.3)


class Finished:
    def __init__(self, stdout):
        self.stdout, self.stderr, self.returncode = stdout, "", 0


@pytest.mark.parametrize("mode, level", [("L", 0), ("H", 1)])
def test_noise_estimate_reads_the_deck_at_its_mode(tmp_path, monkeypatch, mode, level):
    log = "op_cm_error_mv = 0.1\nband_uv = 10\nktc_uv = 9\nsampled_uv = 6\nnoise_uv = 14.72\n"
    monkeypatch.setattr(params.subprocess, "run", lambda *args, **kwargs: Finished(log))
    values = {"HEADER": "/h/header.spice", "NETLIST": "/n/cells.spice"}
    assert bench.noise_estimate(str(tmp_path), values, mode) == pytest.approx(14.72e-6)
    deck = (tmp_path / "noise.sp").read_text().splitlines()
    assert deck[1:4] == [".include /h/header.spice", ".include /n/cells.spice", f".param mode={level}"]


@pytest.mark.parametrize("log", [
    "device noise missing or out of range\n",
    "noise_uv = 14.72\nnoise_uv = 14.72\n",
    "noise_uv = -3\n",
    "Note: Transient op started\nnoise_uv = 14.72\n",
])
def test_noise_estimate_refuses_a_missing_or_garbled_figure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(params.subprocess, "run", lambda *args, **kwargs: Finished(log))
    with pytest.raises(params.ParamsError):
        bench.noise_estimate(str(tmp_path), {"HEADER": "h", "NETLIST": "n"}, "L")


# the model's own noise against the noise deck on a recorded case at tt

def recorded_estimate():
    with open(CASES / "noise_deck_tt_mode_l.log") as handle:
        return params.need(params.parse_figures(handle.read()), "noise_uv", "recorded noise deck") * 1e-6


def recorded_params():
    with open(CASES / "model_match_params_tt.json") as handle:
        return json.load(handle)


def noise_row(runner, parameters, folder):
    return 20 * math.log10(bench.model_noise(runner, parameters, "L", str(folder)) / recorded_estimate())


def test_recorded_model_meets_the_noise_row(verilator, tmp_path):
    assert abs(noise_row(verilator, recorded_params(), tmp_path)) < 0.5


@pytest.mark.parametrize("where, value", [
    (("cs1_f",), 1.0),
    (("L", "noise", "flicker_v2_per_hz_at_1hz"), 4 * 8.934197676235902e-12),
])
def test_a_slipped_noise_source_fails_the_noise_row(verilator, tmp_path, where, value):
    parameters = recorded_params()
    holder = parameters
    for key in where[:-1]:
        holder = holder[key]
    holder[where[-1]] = value
    assert abs(noise_row(verilator, parameters, tmp_path)) > 1.5


def test_model_without_noise_gives_no_figure(verilator, tmp_path):
    parameters = recorded_params()
    parameters["L"]["noise"].update(white_v2_per_hz=0.0, flicker_v2_per_hz_at_1hz=0.0, sampled_v=0.0)
    parameters["cs1_f"] = 1e6
    with pytest.raises(sndr.SndrError):
        bench.model_noise(verilator, parameters, "L", str(tmp_path))
