"""The model bench: block parameters at the corner, then an amplitude sweep and the in-band noise in both modes.

With $SIGNOFF_CHOP at 1 it runs only the chopped figures of mode L after the block parameters.
"""

import json
import math
import os
import shutil
import sys

import numpy as np

from measure import sndr
from model import params, recovery, run

RECORD = sndr.RECORD_BITS
TONE_BIN = 409
SEED = 1

# dBFS, coarse up to -10 and in half steps around the expected peak
AMPLITUDES = (-60.0, -40.0, -20.0, -12.0, -10.0, -8.0, -7.0, -6.0, -5.5, -5.0, -4.5, -4.0, -3.5, -3.0,
              -2.5, -2.0, -1.5, -1.0)


# noise records: long enough that the first bin clear of the dc lobe lies below 0.5 Hz, as in benches/noise.sp
NOISE_RECORDS = {"L": 2**22, "H": 2**23}
NOISE_LOW_HZ = 0.5
NOISE_AMPLITUDE_DBFS = -6.0
NOISE_SEED = 3


def band_power(samples, sample_rate, low_hz, high_hz, tone_hz):
    """Power of a real record from low_hz to high_hz, leaving out the dc lobe and the tone's lobe.

    The spectrum is windowed as for SNDR, and the counted bins are scaled by the window's noise
    power, so white noise of variance s^2 gives about s^2 (high_hz - low_hz) / (sample_rate / 2).
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 1024 or not np.all(np.isfinite(samples)):
        raise sndr.SndrError("noise record is short or holds a value that is not finite")
    length = len(samples)
    window = sndr.blackman_harris(length)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    bin_hz = sample_rate / length
    lower = max(sndr.LOBE_BINS + 1, math.ceil(low_hz / bin_hz))
    upper = int(math.floor(high_hz / bin_hz))
    tone = int(round(tone_hz / bin_hz))
    if not lower + sndr.LOBE_BINS < tone < upper - sndr.LOBE_BINS:
        raise sndr.SndrError(f"tone at {tone_hz} Hz is not inside the band {low_hz} to {high_hz} Hz")
    counted = np.ones(upper + 1, dtype=bool)
    counted[:lower] = False
    counted[tone - sndr.LOBE_BINS:tone + sndr.LOBE_BINS + 1] = False
    return 2 * float(spectrum[:upper + 1][counted].sum()) / (length * float(np.sum(window**2)))


def chopped():
    """True when $SIGNOFF_CHOP is 1, False when it is 0 or absent; signoff writes 1 as 1.0."""
    text = os.environ.get("SIGNOFF_CHOP", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise params.ParamsError(f"$SIGNOFF_CHOP is {text!r}, not 0 or 1")
    return value == 1.0


def chop_overrides(chop):
    return {"chop": 1} if chop else {}


def model_noise(runner, parameters, mode, folder, chop=False):
    """In-band input-referred noise of the model in V rms, from one record with its noise and one without."""
    sample_rate, band_hz = sndr.MODES[mode]
    length = NOISE_RECORDS[mode]
    frequency = TONE_BIN * sample_rate / sndr.RECORD_BITS
    suffix = "_chop" if chop else ""
    powers = []
    for noise in (1, 0):
        path = os.path.join(folder, f"noise_mode_{mode.lower()}{suffix}_{'on' if noise else 'off'}.txt")
        header = (f"gwasd2 model bitstream, mode {mode}, sine {NOISE_AMPLITUDE_DBFS:g} dBFS at {frequency:.4f} Hz, "
                  f"corner {parameters['corner']}, {length} cycles, seed {NOISE_SEED}, noise {'on' if noise else 'off'}"
                  f"{', chopped' if chop else ''}")
        run.simulate(runner, path, mode, length, NOISE_SEED, parameters, amplitude_dbfs=NOISE_AMPLITUDE_DBFS,
                     frequency=frequency, header=header, overrides=dict(chop_overrides(chop), noise=noise))
        bits = sndr.read_bits(path)
        if len(bits) != length:
            raise sndr.SndrError(f"{path} holds {len(bits)} bits, not {length}")
        powers.append(band_power(2.0 * bits - 1.0, sample_rate, NOISE_LOW_HZ, band_hz, frequency))
        os.remove(path)
    return noise_of(*powers)


def noise_of(power_on, power_off):
    """Input-referred noise in V rms from the in-band powers of the bitstream with and without the noise sources.

    The sources are independent of the quantization noise, so their power is the difference, and a
    bit of +-1 stands for +-VREF at the input.
    """
    if not (math.isfinite(power_on) and math.isfinite(power_off)) or power_off < 0 or power_on <= power_off:
        raise sndr.SndrError(f"in-band power {power_on!r} with noise is not above {power_off!r} without")
    return run.FULL_SCALE_V * math.sqrt(power_on - power_off)


def noise_estimate(folder, values, mode, name="noise_uv"):
    """noise_uv of benches/noise.sp at the corner and mode, or its figure name, in V."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "noise.sp"), "w") as handle:
        handle.write(params.bench_deck("noise.sp", values["HEADER"], values["NETLIST"], {"mode": params.MODES[mode]}))
    figures = params.parse_figures(params.run_deck(folder, "noise.sp"))
    estimate = params.need(figures, name, f"benches/noise.sp in mode {mode}") * 1e-6
    if not estimate > 0:
        raise params.ParamsError(f"benches/noise.sp gives {name} {estimate} V in mode {mode}")
    return estimate


def sweep(runner, parameters, mode, folder, chop=False):
    """SNDR at every amplitude; keeps the peak's bitstream as bits_mode_<mode>.txt, or bits_mode_<mode>_chop.txt."""
    sample_rate, _ = sndr.MODES[mode]
    frequency = TONE_BIN * sample_rate / RECORD
    name = f"mode_{mode.lower()}{'_chop' if chop else ''}"
    points = []
    kept = os.path.join(folder, f"bits_{name}.txt")
    for amplitude in AMPLITUDES:
        path = os.path.join(folder, f"sweep_{name}.txt")
        header = (f"gwasd2 model bitstream, mode {mode}, sine {amplitude:g} dBFS at {frequency:.4f} Hz, "
                  f"corner {parameters['corner']}, {RECORD} cycles, seed {SEED}{', chopped' if chop else ''}")
        run.simulate(runner, path, mode, RECORD, SEED, parameters, amplitude_dbfs=amplitude,
                     frequency=frequency, header=header, overrides=chop_overrides(chop))
        value, lower_hz, _ = sndr.sndr_of_bits(sndr.read_bits(path), mode)
        print(f"mode {mode}{', chopped' if chop else ''}, {amplitude:g} dBFS: SNDR {value:.2f} dB "
              f"(band {lower_hz:.3f} Hz to edge)")
        if not points or value > max(point[1] for point in points):
            shutil.move(path, kept)
        else:
            os.remove(path)
        points.append((amplitude, value))
    with open(os.path.join(folder, f"sweep_{name}.csv"), "w") as handle:
        handle.write("amplitude_dbfs,sndr_db\n")
        handle.writelines(f"{amplitude:g},{value:.3f}\n" for amplitude, value in points)
    return sndr.peak(points)


def chopped_figures(runner, parameters, folder):
    """Mode L's peak SNDR with OTA1 chopped, and its chopped in-band noise against the noise deck's
    noise_chop_uv in dB, keyed as main prints them."""
    peak = sweep(runner, parameters, "L", folder, chop=True)
    estimate = noise_estimate(os.path.join(folder, "noise_estimate", "mode_l"), params.corner_values(), "L",
                              "noise_chop_uv")
    model = model_noise(runner, parameters, "L", folder, chop=True)
    print(f"mode L chopped in-band noise: {1e6 * model:.2f} uV in the model, {1e6 * estimate:.2f} uV estimated")
    return {"l_chop": peak}, {"chop": 20 * math.log10(model / estimate)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model bench: $SIGNOFF_DIR does not name a folder", file=sys.stderr)
        return 1
    try:
        chop = chopped()
        parameters = params.extract(os.path.join(folder, "blocks"))
        with open(os.path.join(folder, params.PARAMS_FILE), "w") as handle:
            json.dump(parameters, handle, indent=2)
        print(params.summary(parameters))
        runner = run.build(os.path.join(folder, "model_build"))
        if chop:
            peaks, noise = chopped_figures(runner, parameters, folder)
        else:
            peaks = {mode.lower(): sweep(runner, parameters, mode, folder) for mode in ("L", "H")}

            # the model's noise against the noise deck's estimate at the same corner
            values = params.corner_values()
            noise = {}
            for mode in ("L", "H"):
                estimate = noise_estimate(os.path.join(folder, "noise_estimate", f"mode_{mode.lower()}"), values,
                                          mode)
                model = model_noise(runner, parameters, mode, folder)
                print(f"mode {mode} in-band noise: {1e6 * model:.2f} uV in the model, "
                      f"{1e6 * estimate:.2f} uV estimated")
                noise[mode.lower()] = 20 * math.log10(model / estimate)
            recovery.bench(runner, parameters, folder)
    except (params.ParamsError, run.ModelError, sndr.SndrError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, (value, amplitude) in peaks.items():
        print(f"sndr_{name}_db = {value:.2f}")
        print(f"sndr_{name}_peak_dbfs = {amplitude:g}")
    for name, value in noise.items():
        print(f"noise_{name}_db_off = {value:.3f}")
    print(f"CPU time: {run.cpu_seconds():.1f} s in the bench and its child processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
