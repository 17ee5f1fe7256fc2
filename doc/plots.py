"""Writes the datasheet's PNG plots from the build folder of a signoff run.

    python3 doc/plots.py build/signoff/gwasd2 [PLOT ...]
"""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import modulator, sndr  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
CYCLES_SHOWN = 48
SIZE = (700 / 90, 400 / 90)
DPI = 90
CORNER = "tt"
MODES = ("L", "H")
STATES_RUN = "ff_hot_mode_0_vin_-0.2"
RUN_FOLDER = re.compile(r"^tt_mode_(?P<mode>[-\d.]+)_vin_(?P<vin>[-\d.]+)$")
DENSITY_LINE = re.compile(r"^density = (\S+)$", re.MULTILINE)
DENSITY_LIMIT = 0.02
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
RECOVERY_LEVELS = 14
RETURN_CYCLES = 160

# transistor points: the stress run's figure and the level and mode of its return
STRESS_RETURNS = (("recovery_cycles", "L", -0.1), ("recovery_h_cycles", "H", 0.35))


class PlotError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    return path


def table(path, columns):
    """Numeric columns of an ngspice wrdata file with a header line."""
    try:
        data = np.loadtxt(need(path), skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected at least two rows of {columns} finite numbers")
    return data


def model_folder(signoff):
    return os.path.join(signoff, "spec", "model", CORNER)


def save(figure, folder, name):
    figure.tight_layout()
    target = os.path.join(folder, name)
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    return target


# model

def spectrum_plot(signoff, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, mode in zip(axes, MODES):
        path = need(os.path.join(model_folder(signoff), f"bits_mode_{mode.lower()}.txt"))
        bits = sndr.read_bits(path)
        value, lower_hz, tone_hz = sndr.sndr_of_bits(bits, mode)
        sample_rate, band_hz = sndr.MODES[mode]

        # 0 dBFS is a full-scale sine, whose peak bin is half the window's sum
        window = sndr.blackman_harris(len(bits))
        spectrum = np.abs(np.fft.rfft((2.0 * bits - 1.0) * window)) / (window.sum() / 2)
        frequency = np.arange(len(spectrum)) * sample_rate / len(bits)
        shown = slice(1, None)
        axis.semilogx(frequency[shown], 20 * np.log10(np.maximum(spectrum[shown], 1e-12)), linewidth=0.4)
        axis.axvspan(lower_hz, band_hz, color="tab:green", alpha=0.12, label="counted band")
        axis.set_title(f"mode {mode}, tone {tone_hz:.1f} Hz, SNDR {value:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-180, 10)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dBFS, Blackman-Harris window")
    axes[0].legend(loc="lower right", fontsize=8)
    return save(figure, out, "model_spectrum.png")


def read_sweep(path):
    try:
        with open(need(path)) as handle:
            rows = list(csv.DictReader(handle))
        points = [(float(row["amplitude_dbfs"]), float(row["sndr_db"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: unreadable sweep ({error})") from None
    if len(points) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return np.array(points)


def sweep_plot(signoff, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode in MODES:
        points = read_sweep(os.path.join(model_folder(signoff), f"sweep_mode_{mode.lower()}.csv"))
        best = points[np.argmax(points[:, 1])]
        axis.plot(points[:, 0], points[:, 1], marker="o", markersize=3,
                  label=f"mode {mode}, peak {best[1]:.1f} dB at {best[0]:g} dBFS")
    axis.set_xlabel("input amplitude (dBFS, 0 dBFS = 0.4 V peak differential)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    return save(figure, out, "model_sndr_sweep.png")


def loop_gain_plot(signoff, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for mode, colour in zip(MODES, ("tab:blue", "tab:orange")):
        data = table(os.path.join(model_folder(signoff), "blocks", f"ota1_mode_{mode.lower()}", "loop_gain.dat"), 5)
        frequency = data[:, 0]
        for column, style, label in ((1, "-", "phase 2"), (3, "--", "phase 1")):
            # the loop gain starts near 0 deg; take out any whole turn that cph added
            degrees = data[:, column + 1] - 360 * np.floor((data[0, column + 1] + 180) / 360)
            magnitude.semilogx(frequency, data[:, column], style, color=colour, label=f"mode {mode}, {label}")
            phase.semilogx(frequency, degrees, style, color=colour)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(loc="lower left", fontsize=7, ncol=2)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    return save(figure, out, "ota1_loop_gain.png")


def noise_plot(signoff, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode in MODES:
        data = table(os.path.join(model_folder(signoff), "blocks", f"noise_mode_{mode.lower()}", "noise.dat"), 2)
        _, band_hz = sndr.MODES[mode]
        line, = axis.loglog(data[:, 0], data[:, 1] * 1e9, label=f"mode {mode}")
        axis.axvline(band_hz, color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper right", fontsize=8)
    return save(figure, out, "ota1_noise.png")


# transistors

def transfer_points(signoff):
    points = {}
    for folder in sorted(glob.glob(os.path.join(signoff, "spec", "modulator", "tt_mode_*_vin_*"))):
        match = RUN_FOLDER.match(os.path.basename(folder))
        if not match:
            continue
        with open(need(os.path.join(folder, "post.log"))) as handle:
            found = DENSITY_LINE.findall(handle.read())
        if len(found) != 1:
            raise PlotError(f"{folder}/post.log: expected one density line, found {len(found)}")
        mode = MODES[round(float(match["mode"]))]
        points.setdefault(mode, []).append((float(match["vin"]), float(found[0])))
    missing = [mode for mode in MODES if len(points.get(mode, [])) < 2]
    if missing:
        raise PlotError(f"fewer than two modulator runs at tt in mode {', '.join(missing)} under {signoff}")
    return {mode: np.array(sorted(pairs)) for mode, pairs in points.items()}


def transfer_plot(signoff, out):
    points = transfer_points(signoff)
    figure, (density, error) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    line = np.linspace(-0.4, 0.4, 2)
    density.plot(line, 0.5 + line / 0.8, color="grey", linewidth=0.8, label="0.5 + vin / 0.8")
    for mode, marker in zip(MODES, ("o", "s")):
        vin, ones = points[mode][:, 0], points[mode][:, 1]
        density.plot(vin, ones, marker, markersize=5, fillstyle="none", label=f"mode {mode}")
        error.plot(vin, ones - (0.5 + vin / 0.8), marker, markersize=5, fillstyle="none")
    for bound in (-DENSITY_LIMIT, DENSITY_LIMIT):
        error.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    density.set_ylabel("ones density")
    error.set_ylabel("error")
    error.set_xlabel("differential input vin (V)")
    density.legend(loc="upper left", fontsize=8)
    for axis in (density, error):
        axis.grid(alpha=0.3)
    return save(figure, out, "transfer.png")


def integrator_plot(signoff, out):
    folder = os.path.join(signoff, "spec", "modulator", STATES_RUN)
    columns = modulator.read_columns(need(os.path.join(folder, "modulator.dat")))
    starts, period = modulator.cycle_starts(columns)
    bits = modulator.decisions(columns, starts, period)
    time = columns["time"]
    begin = starts[modulator.FIRST_COUNTED - 1]
    end = begin + CYCLES_SHOWN * period
    shown = (time >= begin) & (time <= end)
    cycle = (time[shown] - starts[0]) / period + 1

    figure, (states, stream) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, height_ratios=[3, 1])
    states.plot(cycle, columns["x1p"][shown] - columns["x1n"][shown], label="x1 (first integrator)")
    states.plot(cycle, columns["x2p"][shown] - columns["x2n"][shown], label="x2 (second integrator)")
    states.set_ylabel("differential output (V)")
    states.grid(alpha=0.3)
    states.legend(loc="upper right", fontsize=8)
    numbers = np.arange(modulator.FIRST_COUNTED, modulator.FIRST_COUNTED + CYCLES_SHOWN)
    stream.step(numbers + 0.5, bits[numbers - 1], where="post")
    stream.set_ylim(-0.2, 1.2)
    stream.set_yticks([0, 1])
    stream.set_ylabel("bit")
    stream.set_xlabel("cycle after reset release")
    stream.grid(alpha=0.3)
    figure.suptitle(STATES_RUN.replace("_", " "), fontsize=9)
    return save(figure, out, "modulator_states.png")


def read_recovery(path):
    try:
        with open(need(path)) as handle:
            rows = list(csv.DictReader(handle))
        points = [(row["mode"], float(row["return_v"]), int(row["recovery_cycles"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: unreadable recovery curve ({error})") from None
    curves = {}
    for mode, level, cycles in points:
        if mode not in MODES or not 0 <= cycles <= RETURN_CYCLES:
            raise PlotError(f"{path}: mode {mode!r} or {cycles} recovery cycles out of range")
        curves.setdefault(mode, []).append((level, cycles))
    for mode in MODES:
        if len({level for level, _ in curves.get(mode, [])}) != RECOVERY_LEVELS:
            raise PlotError(f"{path}: mode {mode} does not hold {RECOVERY_LEVELS} return levels")
    return {mode: np.array(sorted(pairs)) for mode, pairs in curves.items()}


def stress_figures(path):
    with open(need(path)) as handle:
        found = FIGURE_LINE.findall(handle.read())
    figures = {}
    for name, _, _ in STRESS_RETURNS:
        values = [value for key, value in found if key == name]
        if len(values) != 1:
            raise PlotError(f"{path}: expected one {name} line, found {len(values)}")
        try:
            figures[name] = int(values[0])
        except ValueError:
            raise PlotError(f"{path}: {name} is not a whole number: {values[0]!r}") from None
    return figures


def recovery_plot(signoff, out):
    curves = {os.path.basename(os.path.dirname(path)): read_recovery(path)
              for path in sorted(glob.glob(os.path.join(signoff, "spec", "model", "*", "recovery.csv")))}
    if not curves:
        raise PlotError(f"no model recovery.csv under {signoff}/spec/model")
    points = {os.path.basename(os.path.dirname(path)): stress_figures(path)
              for path in sorted(glob.glob(os.path.join(signoff, "spec", "stress", "*", "post.log")))}
    if not points:
        raise PlotError(f"no stress post.log under {signoff}/spec/stress")

    figure, axis = plt.subplots(figsize=SIZE)
    colours = dict(zip(sorted(set(curves) | set(points)), plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    styles = {"L": ("-", "o"), "H": ("--", "s")}
    for corner, modes in curves.items():
        for mode in MODES:
            line, _ = styles[mode]
            for side, label in ((modes[mode][:, 0] < 0, None), (modes[mode][:, 0] > 0, f"model, {corner}, mode {mode}")):
                axis.plot(modes[mode][side, 0], modes[mode][side, 1], line, color=colours[corner], linewidth=1,
                          label=label)
    for corner, figures in points.items():
        for name, mode, level in STRESS_RETURNS:
            _, marker = styles[mode]
            axis.plot(level, figures[name], marker, color=colours[corner], markersize=7, markeredgecolor="black",
                      label=f"transistors, {corner}, mode {mode}")
    axis.axhline(RETURN_CYCLES, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("return level after 48 cycles at 0.6 V of its sign (V differential)")
    axis.set_ylabel("recovery (cycles)")
    axis.set_ylim(0, RETURN_CYCLES + 8)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper center", fontsize=6, ncol=3)
    return save(figure, out, "overload_recovery.png")


PLOTS = {
    "spectrum": spectrum_plot,
    "sweep": sweep_plot,
    "loop_gain": loop_gain_plot,
    "noise": noise_plot,
    "transfer": transfer_plot,
    "states": integrator_plot,
    "recovery": recovery_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff build folder")
    parser.add_argument("signoff", help="build folder of one configuration, as build/signoff/gwasd2")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)} (default: every plot)")
    parser.add_argument("--out", default=DOC, help="folder of the PNG files (default: doc)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    failed = 0
    for name in args.plots or list(PLOTS):
        try:
            print(f"wrote {PLOTS[name](args.signoff, args.out)}")
        except (PlotError, sndr.SndrError, modulator.MeasureError, OSError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
