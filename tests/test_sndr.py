import math

import numpy as np
import pytest

from measure import sndr
from measure.sndr import RECORD_BITS, SndrError

TOLERANCE_DB = 0.5


def tone_and_noise(mode, snr_db, amplitude=0.5, tone_bin=409, seed=7):
    """A coherent tone with white noise whose in-band SNR over the counted bins is snr_db."""
    sample_rate, band_hz = sndr.MODES[mode]
    bin_hz = sample_rate / RECORD_BITS
    lower = sndr.LOBE_BINS + 1
    upper = int(math.floor(band_hz / bin_hz))
    counted = upper - lower + 1 - (2 * sndr.LOBE_BINS + 1)

    # one-sided noise power over the counted bins is sigma^2 * 2 * counted / N
    sigma = math.sqrt(amplitude**2 / 2 / 10 ** (snr_db / 10) / (2 * counted / RECORD_BITS))
    time = np.arange(RECORD_BITS)
    rng = np.random.default_rng(seed)
    signal = amplitude * np.sin(2 * np.pi * tone_bin * time / RECORD_BITS + 0.3)
    return signal, sigma * rng.standard_normal(RECORD_BITS), sample_rate, band_hz


@pytest.mark.parametrize("mode", ["L", "H"])
@pytest.mark.parametrize("snr_db", [60.0, 90.0])
def test_known_snr(mode, snr_db):
    signal, noise, sample_rate, band_hz = tone_and_noise(mode, snr_db)
    value, lower_hz, tone_hz = sndr.sndr_of_samples(signal + noise, sample_rate, band_hz)
    assert abs(value - snr_db) < TOLERANCE_DB
    assert lower_hz == pytest.approx(5 * sample_rate / RECORD_BITS)
    assert tone_hz == pytest.approx(409 * sample_rate / RECORD_BITS)


def test_off_bin_tone():
    sample_rate, band_hz = sndr.MODES["L"]
    signal, noise, _, _ = tone_and_noise("L", 60.0)
    time = np.arange(RECORD_BITS)
    signal = 0.5 * np.sin(2 * np.pi * 409.37 * time / RECORD_BITS)
    value, _, _ = sndr.sndr_of_samples(signal + noise, sample_rate, band_hz)
    assert abs(value - 60.0) < TOLERANCE_DB


def test_factor_two_is_caught():
    signal, noise, sample_rate, band_hz = tone_and_noise("L", 80.0)
    base, _, _ = sndr.sndr_of_samples(signal + noise, sample_rate, band_hz)
    double_amplitude, _, _ = sndr.sndr_of_samples(2 * signal + noise, sample_rate, band_hz)
    double_noise_power, _, _ = sndr.sndr_of_samples(signal + math.sqrt(2) * noise, sample_rate, band_hz)
    assert double_amplitude - base == pytest.approx(6.02, abs=0.2)
    assert base - double_noise_power == pytest.approx(3.01, abs=0.2)
    assert double_amplitude - base > 4 * TOLERANCE_DB
    assert base - double_noise_power > 4 * TOLERANCE_DB


def test_band_edge_counts():
    # noise placed only between 500 Hz and 4 kHz is out of band in mode L and in band in mode H
    sample_rate, _ = sndr.MODES["L"]
    time = np.arange(RECORD_BITS)
    signal = 0.5 * np.sin(2 * np.pi * 409 * time / RECORD_BITS)
    rng = np.random.default_rng(3)
    spectrum = np.zeros(RECORD_BITS // 2 + 1, dtype=complex)
    band = slice(int(600 / (sample_rate / RECORD_BITS)), int(3000 / (sample_rate / RECORD_BITS)))
    spectrum[band] = rng.standard_normal(band.stop - band.start) + 1j * rng.standard_normal(band.stop - band.start)
    noise = np.fft.irfft(spectrum, RECORD_BITS)
    noise *= 1e-3 / noise.std()
    floor = 1e-6 * rng.standard_normal(RECORD_BITS)
    low, _, _ = sndr.sndr_of_samples(signal + noise + floor, sample_rate, 500.0)
    high, _, _ = sndr.sndr_of_samples(signal + noise + floor, sample_rate, 4000.0)
    assert low > high + 20


def test_bits_map_to_plus_minus_one():
    rng = np.random.default_rng(11)
    time = np.arange(RECORD_BITS)
    bits = (np.sin(2 * np.pi * 409 * time / RECORD_BITS) + 2 * rng.standard_normal(RECORD_BITS) > 0).astype(int)
    from_bits = sndr.sndr_of_bits(bits, "L")
    from_samples = sndr.sndr_of_samples(2.0 * bits - 1.0, *sndr.MODES["L"])
    assert from_bits == from_samples


def test_short_and_long_records_are_refused():
    with pytest.raises(SndrError, match="exactly"):
        sndr.sndr_of_bits(np.ones(RECORD_BITS - 1, dtype=int), "L")
    with pytest.raises(SndrError, match="exactly"):
        sndr.sndr_of_bits(np.ones(RECORD_BITS + 64, dtype=int), "H")


def test_other_values_are_refused():
    bits = np.zeros(RECORD_BITS, dtype=int)
    bits[100] = 2
    with pytest.raises(SndrError, match="other than 0 and 1"):
        sndr.sndr_of_bits(bits, "L")


@pytest.mark.parametrize("symbol", ["2", "x"])
def test_garbled_text_is_refused(symbol):
    lines = ["# case"] + ["01" * 32] * 3
    lines[2] = lines[2][:10] + symbol + lines[2][11:]
    with pytest.raises(SndrError, match="line 3"):
        sndr.parse_bits("\n".join(lines))


def test_truncated_file_is_refused(tmp_path):
    path = tmp_path / "bits.txt"
    lines = ["# case"] + ["01" * 32] * (RECORD_BITS // 64 - 1) + ["01" * 16]
    path.write_text("\n".join(lines) + "\n")
    assert sndr.main([str(path), "--mode", "L"]) == 1
    with pytest.raises(SndrError, match="exactly"):
        sndr.sndr_of_bits(sndr.read_bits(str(path)), "L")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SndrError, match="cannot read"):
        sndr.read_bits(str(tmp_path / "none.txt"))


def test_unknown_mode_is_refused():
    with pytest.raises(SndrError, match="unknown mode"):
        sndr.sndr_of_bits(np.ones(RECORD_BITS, dtype=int), "M")


def test_peak_in_both_orders():
    sweep = [(-20.0, 60.0), (-6.0, 78.5), (-3.0, 81.0), (-1.0, 70.0)]
    assert sndr.peak(sweep) == (81.0, -3.0)
    assert sndr.peak(reversed(sweep)) == (81.0, -3.0)
    rising = [(-20.0, 60.0), (-10.0, 70.0), (-2.0, 75.0)]
    assert sndr.peak(rising) == (75.0, -2.0)
    assert sndr.peak(reversed(rising)) == (75.0, -2.0)


def test_peak_refuses_empty_and_nan():
    with pytest.raises(SndrError):
        sndr.peak([])
    with pytest.raises(SndrError):
        sndr.peak([(-3.0, float("nan")), (-6.0, 70.0)])
