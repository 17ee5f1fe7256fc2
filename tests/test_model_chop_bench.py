import json
import math
from pathlib import Path

import pytest

from measure import sndr
from model import bench, params, recovery, run

CASES = Path(__file__).parent / "cases"
BAND_L = sndr.MODES["L"][1]


@pytest.mark.parametrize("value, expected", [(None, False), ("0", False), ("0.0", False), ("1", True), ("1.0", True)])
def test_chop_flag_reads_the_environment(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CHOP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CHOP", value)
    assert bench.chopped() is expected


@pytest.mark.parametrize("value", ["", "2", "yes", "0.5", "-1", "nan"])
def test_a_garbled_chop_flag_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CHOP", value)
    with pytest.raises(params.ParamsError):
        bench.chopped()


class Finished:
    def __init__(self, stdout):
        self.stdout, self.stderr, self.returncode = stdout, "", 0


DECK_LOG = "band_uv = 10\nktc_uv = 9\nsampled_uv = 6\nnoise_uv = 14.72\nband_chop_uv = 3\nnoise_chop_uv = 11.22\n"


def test_noise_estimate_reads_the_chopped_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(params.subprocess, "run", lambda *args, **kwargs: Finished(DECK_LOG))
    values = {"HEADER": "/h/header.spice", "NETLIST": "/n/cells.spice"}
    assert bench.noise_estimate(str(tmp_path), values, "L", "noise_chop_uv") == pytest.approx(11.22e-6)
    assert bench.noise_estimate(str(tmp_path), values, "L") == pytest.approx(14.72e-6)


@pytest.mark.parametrize("log", [
    "noise_uv = 14.72\n",
    "noise_uv = 14.72\nnoise_chop_uv = nan\n",
    "noise_uv = 14.72\nnoise_chop_uv = 0\n",
    "noise_uv = 14.72\nnoise_chop_uv = 11.2\nnoise_chop_uv = 11.2\n",
])
def test_a_missing_or_garbled_chopped_figure_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(params.subprocess, "run", lambda *args, **kwargs: Finished(log))
    with pytest.raises(params.ParamsError):
        bench.noise_estimate(str(tmp_path), {"HEADER": "h", "NETLIST": "n"}, "L", "noise_chop_uv")


QUIET_OTA = {"gain": 1e6, "loop_crossover_hz": 1e9, "slew_v_per_s": 1e12, "swing_high_v": 1.4,
             "swing_low_v": -1.4, "clip_high_v": 1.7, "clip_low_v": -1.7,
             "summing_error_high": [[1.4, 0.01], [1.7, 0.4]], "summing_error_low": [[-1.4, -0.01], [-1.7, -0.4]]}


def quiet_params(white, flicker):
    section = {"ota1": dict(QUIET_OTA), "ota2": dict(QUIET_OTA),
               "noise": {"white_v2_per_hz": white, "flicker_v2_per_hz_at_1hz": flicker, "slope": 1.0,
                         "sampled_v": 0.0}}
    # a huge cs1 leaves no kT/C
    return {"corner": "test", "temperature_c": 27.0, "cs1_f": 1.0, "L": section,
            "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0},
            "ratios": {"g1": 0.4, "g2": 0.4, "g3": 0.4}}


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return run.build(str(tmp_path_factory.mktemp("verilator")), "verilator")


def test_chopped_model_noise_is_the_white_alone(verilator, tmp_path):
    # 20 uV/rtHz at 1 Hz of flicker alone has about five times the power in band of 1 uV/rtHz white
    white, flicker = 1e-6**2, 20e-6**2
    expected = math.sqrt(white * (BAND_L - 0.5))
    parameters = quiet_params(white, flicker)
    chopped = bench.model_noise(verilator, parameters, "L", str(tmp_path), chop=True)
    plain = bench.model_noise(verilator, parameters, "L", str(tmp_path))
    assert 20 * math.log10(chopped / expected) == pytest.approx(0.0, abs=0.3)
    assert 20 * math.log10(plain / expected) > 6


# the model's chopped noise against the noise deck's chopped estimate, both recorded by one chopped run at ff_hot

def test_recorded_chopped_model_meets_the_chopped_noise_row(verilator, tmp_path):
    figures = params.parse_figures((CASES / "noise_deck_ff_hot_mode_l.log").read_text())
    estimate = params.need(figures, "noise_chop_uv", "recorded noise deck") * 1e-6
    parameters = json.loads((CASES / "model_params_ff_hot.json").read_text())
    chopped = bench.model_noise(verilator, parameters, "L", str(tmp_path), chop=True)
    assert abs(20 * math.log10(chopped / estimate)) < 0.5

    # a chopper that does nothing misses the row
    plain = bench.model_noise(verilator, parameters, "L", str(tmp_path))
    assert 20 * math.log10(plain / estimate) > 1.5


class Calls:
    def __init__(self, monkeypatch, tmp_path):
        self.made = []
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setattr(params, "extract", lambda work: {"corner": "test"})
        monkeypatch.setattr(params, "summary", lambda parameters: "summary")
        monkeypatch.setattr(params, "corner_values", lambda: {"HEADER": "h", "NETLIST": "n"})
        monkeypatch.setattr(run, "build", lambda folder: ["model"])
        monkeypatch.setattr(bench, "sweep", self.sweep)
        monkeypatch.setattr(bench, "noise_estimate", self.noise_estimate)
        monkeypatch.setattr(bench, "model_noise", self.model_noise)
        monkeypatch.setattr(recovery, "bench", lambda *args: self.made.append(("recovery",)))

    def sweep(self, runner, parameters, mode, folder, chop=False):
        self.made.append(("sweep", mode, chop))
        return (81.5 if chop else 80.25, -3.5)

    def noise_estimate(self, folder, values, mode, name="noise_uv"):
        self.made.append(("estimate", mode, name))
        return 10e-6

    def model_noise(self, runner, parameters, mode, folder, chop=False):
        self.made.append(("model", mode, chop))
        return 11e-6 if chop else 9e-6


def figures(text):
    return {name: float(values[0]) for name, values in params.parse_figures(text).items()}


def test_a_chopped_run_gives_only_the_chopped_figures(tmp_path, monkeypatch, capsys):
    calls = Calls(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_CHOP", "1.0")
    assert bench.main() == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"sndr_l_chop_db": 81.5, "sndr_l_chop_peak_dbfs": -3.5, "noise_chop_db_off": 20 * math.log10(1.1)}, abs=1e-3)
    assert calls.made == [("sweep", "L", True), ("estimate", "L", "noise_chop_uv"), ("model", "L", True)]


@pytest.mark.parametrize("value", [None, "0.0"])
def test_an_unchopped_run_gives_the_figures_of_today(tmp_path, monkeypatch, capsys, value):
    calls = Calls(monkeypatch, tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_CHOP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CHOP", value)
    assert bench.main() == 0
    off = 20 * math.log10(0.9)
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"sndr_l_db": 80.25, "sndr_l_peak_dbfs": -3.5, "sndr_h_db": 80.25, "sndr_h_peak_dbfs": -3.5,
         "noise_l_db_off": off, "noise_h_db_off": off}, abs=1e-3)
    assert calls.made == [("sweep", "L", False), ("sweep", "H", False),
                          ("estimate", "L", "noise_uv"), ("model", "L", False),
                          ("estimate", "H", "noise_uv"), ("model", "H", False), ("recovery",)]


def test_a_garbled_chop_flag_fails_the_bench(tmp_path, monkeypatch, capsys):
    calls = Calls(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_CHOP", "on")
    assert bench.main() == 1
    assert "SIGNOFF_CHOP" in capsys.readouterr().err
    assert calls.made == []
