"""The model bench: block parameters at the corner, then an amplitude sweep in both modes."""

import json
import os
import shutil
import sys

from measure import sndr
from model import params, run

RECORD = sndr.RECORD_BITS
TONE_BIN = 409
SEED = 1

# dBFS, coarse up to -10 and in half steps around the expected peak
AMPLITUDES = (-60.0, -40.0, -20.0, -12.0, -10.0, -8.0, -7.0, -6.0, -5.5, -5.0, -4.5, -4.0, -3.5, -3.0,
              -2.5, -2.0, -1.5, -1.0)


def sweep(runner, parameters, mode, folder):
    """SNDR at every amplitude; keeps the peak's bitstream as bits_mode_<mode>.txt."""
    sample_rate, _ = sndr.MODES[mode]
    frequency = TONE_BIN * sample_rate / RECORD
    points = []
    kept = os.path.join(folder, f"bits_mode_{mode.lower()}.txt")
    for amplitude in AMPLITUDES:
        path = os.path.join(folder, f"sweep_mode_{mode.lower()}.txt")
        header = (f"gwasd2 model bitstream, mode {mode}, sine {amplitude:g} dBFS at {frequency:.4f} Hz, "
                  f"corner {parameters['corner']}, {RECORD} cycles, seed {SEED}")
        run.simulate(runner, path, mode, RECORD, SEED, parameters, amplitude_dbfs=amplitude,
                     frequency=frequency, header=header)
        value, lower_hz, _ = sndr.sndr_of_bits(sndr.read_bits(path), mode)
        print(f"mode {mode}, {amplitude:g} dBFS: SNDR {value:.2f} dB (band {lower_hz:.3f} Hz to edge)")
        if not points or value > max(point[1] for point in points):
            shutil.move(path, kept)
        else:
            os.remove(path)
        points.append((amplitude, value))
    with open(os.path.join(folder, f"sweep_mode_{mode.lower()}.csv"), "w") as handle:
        handle.write("amplitude_dbfs,sndr_db\n")
        handle.writelines(f"{amplitude:g},{value:.3f}\n" for amplitude, value in points)
    return sndr.peak(points)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model bench: $SIGNOFF_DIR does not name a folder", file=sys.stderr)
        return 1
    try:
        parameters = params.extract(os.path.join(folder, "blocks"))
        with open(os.path.join(folder, params.PARAMS_FILE), "w") as handle:
            json.dump(parameters, handle, indent=2)
        print(params.summary(parameters))
        runner = run.build(os.path.join(folder, "model_build"))
        peaks = {mode: sweep(runner, parameters, mode, folder) for mode in ("L", "H")}
    except (params.ParamsError, run.ModelError, sndr.SndrError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for mode, (value, amplitude) in peaks.items():
        print(f"sndr_{mode.lower()}_db = {value:.2f}")
        print(f"sndr_{mode.lower()}_peak_dbfs = {amplitude:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
