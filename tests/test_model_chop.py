import subprocess

import numpy as np
import pytest

from measure import sndr
from model import run

FS_L = 256e3
VREF = 0.4
COUNTED = 224


def bits_of(runner, folder, cycles=256, dc=0.0, amplitude_dbfs=None, frequency=0.0, **overrides):
    path = str(folder / "bits.txt")
    run.simulate(runner, path, "L", cycles, 1, dc=dc, amplitude_dbfs=amplitude_dbfs, frequency=frequency,
                 header="test", overrides=overrides)
    return sndr.read_bits(path)


def count_error(runner, folder, dc, **overrides):
    """Ones counted in cycles 33 to 256 less those that dc alone gives, in counts of one in 224."""
    bits = bits_of(runner, folder, dc=dc, **overrides)
    return COUNTED * (bits[-COUNTED:].mean() - (0.5 + dc / (2 * VREF)))


# 8 mV moves the density by 224 * 8 mV / 0.8 V = 2.24 counts
@pytest.mark.parametrize("offset1", [8e-3, -8e-3])
@pytest.mark.parametrize("dc", [-0.2, 0.0, 0.1])
def test_chopping_cancels_a_large_ota1_offset(verilator, tmp_path, offset1, dc):
    expected = COUNTED * offset1 / (2 * VREF)
    plain = count_error(verilator, tmp_path, dc, offset1=offset1)
    chopped = count_error(verilator, tmp_path, dc, offset1=offset1, chop=1)
    assert abs(plain) > 1 and abs(plain - expected) <= 1
    assert abs(chopped) < 1


def test_chopping_sign_starts_positive_and_alternates(verilator, tmp_path):
    # with the bits imposed and ideal OTAs, x1 gains G1 c[n] offset1 each cycle on top of the offset-free states
    bits = np.random.default_rng(7).integers(0, 2, 64)
    offset1, g1 = 2e-3, 0.4
    base = run.states(verilator, str(tmp_path), "L", bits, dc=0.05)
    chopped = run.states(verilator, str(tmp_path), "L", bits, dc=0.05, overrides={"offset1": offset1, "chop": 1})
    plain = run.states(verilator, str(tmp_path), "L", bits, dc=0.05, overrides={"offset1": offset1})
    sign = np.where(np.arange(len(bits)) % 2 == 0, 1.0, -1.0)
    assert np.allclose(chopped[0] - base[0], g1 * offset1 * np.cumsum(sign), rtol=0, atol=1e-8)
    assert np.allclose(plain[0] - base[0], g1 * offset1 * np.arange(1, len(bits) + 1), rtol=0, atol=1e-8)


def snr(runner, folder, **overrides):
    frequency = 409 * FS_L / sndr.RECORD_BITS
    bits = bits_of(runner, folder, cycles=sndr.RECORD_BITS, amplitude_dbfs=-6, frequency=frequency, **overrides)
    return sndr.sndr_of_bits(bits, "L")[0]


def test_chopping_keeps_white_noise_and_moves_flicker(verilator, tmp_path):
    white = dict(white=1e-6**2)
    assert snr(verilator, tmp_path, chop=1, **white) == pytest.approx(snr(verilator, tmp_path, **white), abs=0.5)

    # 50 uV/rtHz at 1 Hz with slope 1 leaves about 61 dB SNR unchopped
    frequencies = np.arange(sndr.LOBE_BINS + 1, 2048 + 1) * FS_L / sndr.RECORD_BITS
    power = np.sum(50e-6**2 / frequencies[np.abs(frequencies * sndr.RECORD_BITS / FS_L - 409) > sndr.LOBE_BINS])
    expected = 10 * np.log10((0.5 * VREF) ** 2 / 2 / (power * FS_L / sndr.RECORD_BITS))
    flicker = dict(flicker=50e-6**2, slope=1.0)
    plain = snr(verilator, tmp_path, **flicker)
    chopped = snr(verilator, tmp_path, chop=1, **flicker)
    assert plain == pytest.approx(expected, abs=0.5)
    assert chopped > plain + 20


# the states file holds ten digits, so states near 0.16 V agree to 1e-9 V at best
@pytest.mark.parametrize("source", [dict(white=1e-10), dict(flicker=1e-8, slope=0.9)])
def test_ota1_noise_takes_the_sign_draw_for_draw(verilator, tmp_path, source):
    bits = np.random.default_rng(9).integers(0, 2, 64)
    sign = np.where(np.arange(len(bits)) % 2 == 0, 1.0, -1.0)
    base = run.states(verilator, str(tmp_path), "L", bits)
    plain = run.states(verilator, str(tmp_path), "L", bits, overrides=source)
    chopped = run.states(verilator, str(tmp_path), "L", bits, overrides=dict(source, chop=1))
    steps = np.diff(plain[0] - base[0], prepend=0.0)
    assert np.min(np.abs(steps)) > 1e-6
    assert np.allclose(np.diff(chopped[0] - base[0], prepend=0.0), sign * steps, rtol=0, atol=1e-8)


def test_ktc_and_sampled_noise_keep_their_sign(verilator, tmp_path):
    bits = np.random.default_rng(9).integers(0, 2, 64)
    noisy = dict(sampled=1e-4, cs1=1e-12, kelvin=300.0)
    plain = run.states(verilator, str(tmp_path), "L", bits, overrides=noisy)
    chopped = run.states(verilator, str(tmp_path), "L", bits, overrides=dict(noisy, chop=1))
    assert np.array_equal(plain[0], chopped[0])


def test_icarus_and_verilator_agree_when_chopped(verilator, icarus, tmp_path):
    noisy = dict(white=1e-12, flicker=1e-11, slope=0.9, sampled=1e-4, cs1=1e-12, kelvin=300.0, offset1=2e-3, chop=1)
    (tmp_path / "verilator").mkdir()
    (tmp_path / "icarus").mkdir()
    fast = bits_of(verilator, tmp_path / "verilator", cycles=2048, amplitude_dbfs=-3, frequency=1000.0, **noisy)
    slow = bits_of(icarus, tmp_path / "icarus", cycles=2048, amplitude_dbfs=-3, frequency=1000.0, **noisy)
    assert np.array_equal(fast, slow)


@pytest.mark.parametrize("value", [2, -1, 0.5])
def test_a_chop_other_than_0_or_1_fails(verilator, tmp_path, value):
    with pytest.raises(run.ModelError):
        bits_of(verilator, tmp_path, chop=value)


def test_the_model_itself_refuses_a_garbled_chop(verilator, tmp_path):
    result = subprocess.run(verilator + [f"+out={tmp_path / 'bits.txt'}", "+cycles=16", "+chop=2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "chop" in result.stdout + result.stderr
