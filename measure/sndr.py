"""Signal to noise and distortion ratio of a modulator bitstream."""

import argparse
import math
import sys

import numpy as np

RECORD_BITS = 2**20

# sampling rate and band edge, Hz
MODES = {
    "L": (256e3, 500.0),
    "H": (1.024e6, 4e3),
}

# 4-term Blackman-Harris; its main lobe spans 4 bins either side of its centre
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


class SndrError(Exception):
    pass


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    window = np.zeros(length)
    for order, term in enumerate(WINDOW_TERMS):
        window += (-1) ** order * term * np.cos(order * phase)
    return window


def mode_rates(mode):
    if mode not in MODES:
        raise SndrError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    return MODES[mode]


def sndr_of_samples(samples, sample_rate, band_hz):
    """SNDR in dB of a real record, with the lower edge of the counted band in Hz."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != RECORD_BITS:
        raise SndrError(f"record holds {samples.size} samples, expected exactly {RECORD_BITS}")
    if not np.all(np.isfinite(samples)):
        raise SndrError("record holds a sample that is not a finite number")

    length = len(samples)
    spectrum = np.abs(np.fft.rfft(samples * blackman_harris(length))) ** 2
    bin_hz = sample_rate / length

    # counted bins: first bin clear of the dc lobe up to the band edge
    lower = LOBE_BINS + 1
    upper = int(math.floor(band_hz / bin_hz))
    if upper <= lower + 2 * LOBE_BINS + 1:
        raise SndrError(f"band of {band_hz} Hz holds too few bins at {bin_hz} Hz a bin")

    tone = lower + int(np.argmax(spectrum[lower : upper + 1]))
    first = max(lower, tone - LOBE_BINS)
    last = min(upper, tone + LOBE_BINS)
    signal = spectrum[first : last + 1].sum()
    noise = spectrum[lower : upper + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise SndrError("no tone or no noise in the band")
    return 10 * math.log10(signal / noise), lower * bin_hz, tone * bin_hz


def sndr_of_bits(bits, mode):
    """SNDR of a bitstream of 0 and 1 in mode L or H, as (dB, lower edge Hz, tone Hz)."""
    sample_rate, band_hz = mode_rates(mode)
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) != RECORD_BITS:
        raise SndrError(f"record holds {bits.size} bits, expected exactly {RECORD_BITS}")
    if not np.all((bits == 0) | (bits == 1)):
        raise SndrError("record holds a value other than 0 and 1")
    return sndr_of_samples(2.0 * bits - 1.0, sample_rate, band_hz)


def parse_bits(text):
    """Bits from text: lines starting with # are comments, every other character must be 0 or 1."""
    symbols = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            continue
        content = "".join(line.split())
        wrong = [symbol for symbol in content if symbol not in "01"]
        if wrong:
            raise SndrError(f"line {number}: symbol {wrong[0]!r} is not a bit")
        symbols.append(content)
    joined = "".join(symbols)
    return np.frombuffer(joined.encode("ascii"), dtype=np.uint8) - ord("0")


def read_bits(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SndrError(f"cannot read {path}: {error}") from None
    try:
        return parse_bits(text)
    except SndrError as error:
        raise SndrError(f"{path}: {error}") from None


def peak(sweep):
    """Largest SNDR of a sweep given as (amplitude, SNDR) pairs, as (SNDR, amplitude)."""
    pairs = list(sweep)
    if not pairs:
        raise SndrError("empty sweep")
    for amplitude, value in pairs:
        if not (math.isfinite(amplitude) and math.isfinite(value)):
            raise SndrError(f"sweep point ({amplitude}, {value}) is not a pair of finite numbers")
    amplitude, value = max(pairs, key=lambda pair: pair[1])
    return value, amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a 2^20-bit modulator record")
    parser.add_argument("bits", help="file of 0 and 1, # starts a comment line")
    parser.add_argument("--mode", choices=sorted(MODES), required=True)
    parser.add_argument("--name", default="sndr_db", help="name of the printed figure")
    args = parser.parse_args(argv)
    try:
        value, lower_hz, tone_hz = sndr_of_bits(read_bits(args.bits), args.mode)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"lower edge {lower_hz:.4f} Hz, tone {tone_hz:.3f} Hz")
    print(f"{args.name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
