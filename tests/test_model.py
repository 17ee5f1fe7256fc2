import json
import math
import os
import subprocess

import numpy as np
import pytest

from measure import sndr
from model import run

FS_L = 256e3
TONE_L = 409 * FS_L / sndr.RECORD_BITS
BOLTZMANN = 1.380649e-23


def bits_of(runner, folder, mode="L", cycles=2048, seed=1, dc=0.0, amplitude_dbfs=None, frequency=0.0, **overrides):
    path = str(folder / f"bits_{seed}.txt")
    run.simulate(runner, path, mode, cycles, seed, dc=dc, amplitude_dbfs=amplitude_dbfs, frequency=frequency,
                 header="test", overrides=overrides)
    return sndr.read_bits(path)


def settled(step, tau, slew, window):
    direction = -1.0 if step < 0 else 1.0
    if slew <= 0 and tau <= 0:
        return step
    if tau <= 0:
        return step if abs(step) <= slew * window else direction * slew * window
    if slew <= 0 or abs(step) <= slew * tau:
        return step * (1 - math.exp(-window / tau))
    slew_time = abs(step) / slew - tau
    if slew_time >= window:
        return direction * slew * window
    return step - direction * slew * tau * math.exp(-(window - slew_time) / tau)


def reference(cycles, dc=0.0, amplitude=0.0, frequency=0.0, fs=FS_L, gain1=0.0, gain2=0.0, tau1=0.0, tau2=0.0,
              slew1=0.0, slew2=0.0, high1=10.0, low1=-10.0, high2=10.0, low2=-10.0, offset=0.0, hysteresis=0.0,
              g1=0.4, g2=0.4, g3=0.4, offset1=0.0, offset2=0.0, imposed=None, start=(0.0, 0.0, 1), states=False):
    """The loop's difference equations with the deterministic block figures, in the model's order."""

    # charge balance with h(x) = x / gain: x + (1 + total) h(x) = x_old + h(x_old) + charge
    def balanced(x, charge, total, gain):
        if gain <= 0:
            return x + 0.0 + charge
        return (x + x / gain + charge) / (1.0 + (1.0 + total) / gain)

    vref = 0.4
    half = 0.5 / fs
    x1, x2 = start[0], start[1]
    y = 1.0 if start[2] else -1.0
    bits, trace = [], []
    for n in range(cycles):
        u = dc + amplitude * math.sin(2 * math.pi * frequency * n / fs) + offset1
        x2 += settled(balanced(x2, g2 * (x1 + offset2 - g3 * y * vref), g2 * (1.0 + g3), gain2) - x2, tau2, slew2, half)
        x2 = min(max(x2, low2), high2)
        if imposed is None:
            y = 1.0 if x2 - offset + 0.5 * hysteresis * y > 0 else -1.0
        else:
            y = 1.0 if imposed[n] else -1.0
        bits.append(1 if y > 0 else 0)
        x1 += settled(balanced(x1, g1 * (u - y * vref), g1, gain1) - x1, tau1, slew1, half)
        x1 = min(max(x1, low1), high1)
        trace.append((x1, x2))
    if states:
        return np.array(trace)
    return np.array(bits)


def test_ideal_loop_follows_the_difference_equations(verilator, tmp_path):
    bits = bits_of(verilator, tmp_path, cycles=4096, amplitude_dbfs=-3, frequency=1000.0)
    expected = reference(4096, amplitude=0.4 * 10 ** (-3 / 20), frequency=1000.0)
    assert np.array_equal(bits, expected)


NONIDEAL = dict(gain1=40.0, gain2=25.0, tau1=0.4 / FS_L, tau2=0.3 / FS_L, slew1=0.25 * FS_L, slew2=0.3 * FS_L,
                high1=0.3, low1=-0.25, high2=0.35, low2=-0.3, offset=0.02, hysteresis=0.015)


def test_block_figures_follow_the_reference(verilator, tmp_path):
    bits = bits_of(verilator, tmp_path, cycles=4096, dc=0.05, amplitude_dbfs=-2, frequency=1000.0, **NONIDEAL)
    expected = reference(4096, dc=0.05, amplitude=0.4 * 10 ** (-2 / 20), frequency=1000.0, **NONIDEAL)
    ideal = reference(4096, dc=0.05, amplitude=0.4 * 10 ** (-2 / 20), frequency=1000.0)
    assert np.array_equal(bits, expected)
    assert np.count_nonzero(expected != ideal) > 100


def test_capacitor_ratios_reach_the_loop(verilator, tmp_path):
    ratios = dict(g1=0.37, g2=0.43, g3=0.35)
    bits = bits_of(verilator, tmp_path, cycles=4096, amplitude_dbfs=-3, frequency=1000.0, **ratios)
    expected = reference(4096, amplitude=0.4 * 10 ** (-3 / 20), frequency=1000.0, **ratios)
    assert np.array_equal(bits, expected)
    assert not np.array_equal(bits, reference(4096, amplitude=0.4 * 10 ** (-3 / 20), frequency=1000.0))


IMPOSED = np.random.default_rng(5).integers(0, 2, 224)


@pytest.mark.parametrize("figures", [
    {},
    dict(NONIDEAL, g1=0.38, g2=0.41, g3=0.39, offset1=3e-4, offset2=-2e-4),
])
def test_imposed_bits_drive_the_states(verilator, tmp_path, figures):
    start = (0.031, -0.052, 0)
    x1, x2 = run.states(verilator, str(tmp_path), "L", IMPOSED, dc=0.1, start=start, overrides=figures)
    expected = reference(224, dc=0.1, imposed=IMPOSED, start=start, states=True, **figures)
    assert np.allclose(x1, expected[:, 0], rtol=0, atol=1e-8)
    assert np.allclose(x2, expected[:, 1], rtol=0, atol=1e-8)
    # the comparator is out of the loop: its offset changes nothing
    shifted = run.states(verilator, str(tmp_path), "L", IMPOSED, dc=0.1, start=start,
                         overrides=dict(figures, offset=0.3))
    assert np.array_equal(shifted[1], x2)


def test_noise_switch_silences_every_source(verilator, tmp_path):
    noisy = dict(white=1e-12, flicker=1e-11, slope=0.9, sampled=1e-4, cs1=1e-12, kelvin=300.0)
    quiet = run.states(verilator, str(tmp_path), "L", IMPOSED, overrides=dict(noisy, noise=0))
    ideal = run.states(verilator, str(tmp_path), "L", IMPOSED)
    loud = run.states(verilator, str(tmp_path), "L", IMPOSED, overrides=noisy)
    assert np.array_equal(quiet[0], ideal[0]) and np.array_equal(quiet[1], ideal[1])
    assert not np.array_equal(loud[0], ideal[0])


def test_imposed_bits_that_run_short_fail(verilator, tmp_path, monkeypatch):
    with pytest.raises(run.ModelError):
        run.states(verilator, str(tmp_path), "L", [0, 1, 2])
    with pytest.raises(run.ModelError):
        run.states(verilator, str(tmp_path), "L", [1, 0], start=(0.0, float("nan"), 1))
    # a file one bit short of the cycles asked for
    real = subprocess.run

    def short(command, **kwargs):
        path = next(arg.split("=", 1)[1] for arg in command if arg.startswith("+bits="))
        with open(path, "w") as handle:
            handle.write("1" * 10 + "\n")
        return real(command, **kwargs)

    monkeypatch.setattr(run.subprocess, "run", short)
    with pytest.raises(run.ModelError):
        run.states(verilator, str(tmp_path), "L", [1] * 11)


def test_settling_cases():
    assert settled(0.1, 1.0, 1.0, 1.0) == pytest.approx(0.1 * (1 - math.exp(-1)))
    assert settled(3.0, 1.0, 1.0, 1.0) == pytest.approx(1.0)
    assert settled(2.0, 1.0, 1.0, 3.0) == pytest.approx(2.0 - math.exp(-2.0))
    assert settled(-2.0, 1.0, 1.0, 3.0) == pytest.approx(-2.0 + math.exp(-2.0))


@pytest.mark.parametrize("dc, density", [(-0.2, 0.25), (0.0, 0.5), (0.2, 0.75)])
def test_dc_density(verilator, tmp_path, dc, density):
    bits = bits_of(verilator, tmp_path, cycles=256, dc=dc)
    assert abs(bits[32:].mean() - density) <= 1 / 224


def counted_bins(mode):
    sample_rate, band_hz = sndr.MODES[mode]
    bin_hz = sample_rate / sndr.RECORD_BITS
    lower = sndr.LOBE_BINS + 1
    upper = int(math.floor(band_hz / bin_hz))
    tone = 409
    bins = np.array([k for k in range(lower, upper + 1) if abs(k - tone) > sndr.LOBE_BINS])
    return bins * bin_hz, bin_hz


def expected_snr(amplitude_dbfs, noise_power):
    amplitude = 0.4 * 10 ** (amplitude_dbfs / 20)
    return 10 * math.log10(amplitude**2 / 2 / noise_power)


def measured(runner, folder, mode="L", seed=1, **overrides):
    sample_rate, _ = sndr.MODES[mode]
    bits = bits_of(runner, folder, mode=mode, cycles=sndr.RECORD_BITS, seed=seed, amplitude_dbfs=-6,
                   frequency=409 * sample_rate / sndr.RECORD_BITS, **overrides)
    return sndr.sndr_of_bits(bits, mode)[0]


def test_white_noise_level(verilator, tmp_path):
    frequencies, bin_hz = counted_bins("L")
    white = 1e-6**2
    value = measured(verilator, tmp_path, white=white)
    assert value == pytest.approx(expected_snr(-6, white * len(frequencies) * bin_hz), abs=0.5)
    doubled = measured(verilator, tmp_path, white=2 * white)
    assert value - doubled == pytest.approx(3.0, abs=0.5)


def test_ktc_level(verilator, tmp_path):
    frequencies, bin_hz = counted_bins("H")
    cs1, kelvin = 20e-15, 300.0
    density = 4 * BOLTZMANN * kelvin / cs1 / (sndr.MODES["H"][0] / 2)
    value = measured(verilator, tmp_path, mode="H", cs1=cs1, kelvin=kelvin)
    assert value == pytest.approx(expected_snr(-6, density * len(frequencies) * bin_hz), abs=0.5)


def test_sampled_noise_level(verilator, tmp_path):
    frequencies, bin_hz = counted_bins("L")
    sampled = 200e-6
    density = sampled**2 / (sndr.MODES["L"][0] / 2)
    value = measured(verilator, tmp_path, sampled=sampled)
    assert value == pytest.approx(expected_snr(-6, density * len(frequencies) * bin_hz), abs=0.5)


@pytest.mark.parametrize("slope", [0.85, 1.1])
def test_flicker_level(verilator, tmp_path, slope):
    frequencies, bin_hz = counted_bins("L")
    flicker = 5e-6**2
    power = float(np.sum(flicker * frequencies**-slope) * bin_hz)
    value = measured(verilator, tmp_path, flicker=flicker, slope=slope)
    assert value == pytest.approx(expected_snr(-6, power), abs=0.5)


def test_seeds(verilator, tmp_path):
    first = bits_of(verilator, tmp_path, seed=1, dc=0.1, white=1e-10)
    again = bits_of(verilator, tmp_path, seed=1, dc=0.1, white=1e-10)
    other = bits_of(verilator, tmp_path, seed=2, dc=0.1, white=1e-10)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_icarus_and_verilator_agree(verilator, icarus, tmp_path):
    noisy = dict(white=1e-12, flicker=1e-11, slope=0.9, sampled=1e-4, cs1=1e-12, kelvin=300.0, **NONIDEAL)
    (tmp_path / "verilator").mkdir()
    (tmp_path / "icarus").mkdir()
    fast = bits_of(verilator, tmp_path / "verilator", amplitude_dbfs=-3, frequency=1000.0, **noisy)
    slow = bits_of(icarus, tmp_path / "icarus", amplitude_dbfs=-3, frequency=1000.0, **noisy)
    assert np.array_equal(fast, slow)


def test_driver_format(tmp_path):
    out = tmp_path / "bits.txt"
    assert run.main(["--mode", "L", "--dc", "0.2", "--cycles", "256", "--out", str(out),
                     "--build", str(tmp_path / "build")]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# ")
    assert len(lines) == 5
    assert all(len(line) == 64 and set(line) <= {"0", "1"} for line in lines[1:])


def test_driver_refuses_a_missing_parameter_file(tmp_path):
    assert run.main(["--params", str(tmp_path / "none.json"), "--mode", "L", "--dc", "0", "--cycles", "16",
                     "--out", str(tmp_path / "bits.txt"), "--build", str(tmp_path / "build")]) == 1


# summing-node error beyond the swing

RECORDED = os.path.join(os.path.dirname(__file__), "cases", "model_match_params_tt.json")


def with_tables(error_of, **figures):
    """The recorded tt parameters with every table of mode L replaced by error_of(state, gain) at its own states."""
    with open(RECORDED) as handle:
        parameters = json.load(handle)
    for ota in ("ota1", "ota2"):
        section = parameters["L"][ota]
        section.update(figures.get(ota, {}))
        for side in ("high", "low"):
            rows = section[f"summing_error_{side}"]
            section[f"summing_error_{side}"] = [[state, error_of(state, section["gain"])] for state, _ in rows]
    return parameters


def test_a_table_of_x_over_gain_is_the_linear_leak(verilator, tmp_path):
    parameters = with_tables(lambda state, gain: state / gain)
    args = run.plusargs_of(parameters, "L")
    start = (1.6, 1.65, 1)
    x1, x2 = run.states(verilator, str(tmp_path), "L", IMPOSED[:96], parameters, dc=0.3, start=start,
                        overrides={"noise": 0})
    figures = {name: args[name] for name in ("gain1", "gain2", "tau1", "tau2", "slew1", "slew2", "high1", "low1",
                                             "high2", "low2", "g1", "g2", "g3")}
    expected = reference(96, dc=0.3, imposed=IMPOSED[:96], start=start, states=True, **figures)
    assert np.max(x1) > args["high1"] - 0.1 and np.max(x2) > 1.6
    assert np.allclose(x1, expected[:, 0], rtol=0, atol=1e-9)
    assert np.allclose(x2, expected[:, 1], rtol=0, atol=1e-9)


def test_a_doubled_error_moves_the_target_known_answer(verilator, tmp_path):
    # one cycle from x1 = 1.6 V with no settling; beyond the swing s the table starts from s / A, so
    # h(x) = (2 x - s) / A and x + (1 + G1) h(x) = 1.6 + h(1.6) + G1 (0.3 - 0.4)
    gain = 50.0
    quick = {"gain": gain, "loop_crossover_hz": 1e12, "slew_v_per_s": 1e15}
    parameters = with_tables(lambda state, _: 2 * state / gain, ota1=quick, ota2=quick)
    g1 = parameters["ratios"]["g1"]
    swing = parameters["L"]["ota1"]["swing_high_v"]
    assert swing < 1.5
    x1, _ = run.states(verilator, str(tmp_path), "L", [1], parameters, dc=0.3, start=(1.6, 0.0, 1),
                       overrides={"noise": 0})
    doubled = (1.6 + (3.2 + g1 * swing) / gain + g1 * (0.3 - 0.4)) / (1 + 2 * (1 + g1) / gain)
    linear = (1.6 + 1.6 / gain + g1 * (0.3 - 0.4)) / (1 + (1 + g1) / gain)
    assert x1[0] == pytest.approx(doubled, abs=1e-9)
    assert abs(linear - doubled) > 1e-4


@pytest.mark.parametrize("text", [
    "1 1 1.4 0.01\n1 1 1.7\n1 -1 -1.4 -0.01\n1 -1 -1.7 -0.4\n2 1 1.4 0.01\n2 1 1.7 0.4\n2 -1 -1.4 -0.01\n2 -1 -1.7 -0.4\n",
    "1 1 1.4 0.01\n1 1 1.7 0.4\n",
    "3 1 1.4 0.01\n3 1 1.7 0.4\n",
    "1 1 1.7 0.4\n1 1 1.4 0.01\n1 -1 -1.4 -0.01\n1 -1 -1.7 -0.4\n2 1 1.4 0.01\n2 1 1.7 0.4\n2 -1 -1.4 -0.01\n"
    "2 -1 -1.7 -0.4\n",
    None,
])
def test_a_missing_or_garbled_errors_file_fails(verilator, tmp_path, text):
    errors = tmp_path / "errors.txt"
    if text is not None:
        errors.write_text(text)
    out = tmp_path / "bits.txt"
    with pytest.raises(run.ModelError):
        run.execute(verilator, {"out": str(out), "errors": str(errors)}, 8, 1, {}, None, str(out))


def test_a_missing_table_fails(verilator, tmp_path):
    parameters = with_tables(lambda state, gain: state / gain)
    del parameters["L"]["ota1"]["summing_error_low"]
    with pytest.raises(run.ModelError):
        run.states(verilator, str(tmp_path), "L", IMPOSED[:8], parameters)
