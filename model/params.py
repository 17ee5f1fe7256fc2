"""Model parameters from block simulations at the bench's corner."""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from model import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
MODES = {"L": 0, "H": 1}
PARAMS_FILE = "model_params.json"

# ngspice set-up of every run, as for signoff's own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# slew and swing stimulus, as in model/decks/slew_swing.sp
STEP_END_S = 54e-9
STEP_SETTLED_S = 2.9e-6
RAMP_START_S = 3.0e-6
RAMP_END_S = 19.0e-6
# the swing is where the summing-node error has grown this far beyond its value early in the ramp
CLIP_ERROR_V = 0.01

# the hard clip is the output at the ramp's end, which must move no more than CLIP_FLAT_V in its last microsecond
CLIP_FLAT_V = 2e-3
FLAT_WINDOW_S = 1e-6
ERROR_POINTS = 8

COMPARATOR_PERIOD_S = 100e-9

# fitted slopes of the flicker term, least to most
SLOPES = np.arange(0.5, 1.5005, 0.001)
FIT_TOLERANCE = 0.25


class ParamsError(Exception):
    pass


# report parsing

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Every "name = number" line of a log, as a list of values for each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def need(figures, name, where):
    """The one value printed under name; missing, repeated or not a finite number is an error."""
    fields = figures.get(name, [])
    if len(fields) != 1:
        raise ParamsError(f"{where} printed {name} {len(fields)} times, expected once")
    try:
        value = float(fields[0])
    except ValueError:
        raise ParamsError(f"{where}: {name} is not a number: {fields[0]!r}") from None
    if not math.isfinite(value):
        raise ParamsError(f"{where}: {name} is not finite: {fields[0]!r}")
    return value


def phase1_crossover(text):
    """Phase-1 loop crossover in Hz from the loop-gain log, the first value of its crossings line."""
    match = re.search(r"phase 1, reset, cm crossings, Hz:\s*(\S+)", text)
    if not match:
        raise ParamsError("loop-gain log has no phase 1 crossing")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ParamsError(f"phase 1 crossing is not a number: {match.group(1)!r}") from None
    if not value > 0:
        raise ParamsError(f"phase 1 crossing is not positive: {value}")
    return value


def read_table(path, columns):
    """Numeric columns written by wrdata with a header line."""
    if not os.path.isfile(path):
        raise ParamsError(f"no simulation output at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ParamsError(f"{path}: {error}") from None
    if len(header) != columns or data.shape[1] != columns or len(data) < 2:
        raise ParamsError(f"{path}: expected {columns} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ParamsError(f"{path}: first column does not rise")
    return data


# noise fit


def fit_noise(frequency, density):
    """Fit S(f) = white + flicker f^-slope to an input-referred density in V/rtHz.

    Returns white (V^2/Hz), flicker (V^2/Hz at 1 Hz), slope and the largest relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 6:
        raise ParamsError("noise spectrum needs at least six points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ParamsError("noise spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ParamsError("noise spectrum needs rising positive frequencies and positive densities")

    power = density**2
    best = None
    for slope in SLOPES:
        design = np.column_stack([1 / power, frequency**-slope / power])
        coefficients, _, _, _ = np.linalg.lstsq(design, np.ones(len(power)), rcond=None)
        if np.any(coefficients < 0):
            continue
        error = design @ coefficients - 1
        cost = float(error @ error)
        if best is None or cost < best[0]:
            best = (cost, slope, coefficients)
    if best is None:
        raise ParamsError("noise spectrum fits no white plus flicker sum")
    _, slope, (white, flicker) = best
    model = white + flicker * frequency**-slope
    worst = float(np.max(np.abs(model / power - 1)))
    if worst > FIT_TOLERANCE:
        raise ParamsError(f"noise fit is off the spectrum by {100 * worst:.0f} % at worst")
    return float(white), float(flicker), float(slope), worst


# slew and swing


def slew_rate(time, out):
    """Slope of a charge step's response while its error falls from 90 % to 50 %, V/s."""
    final = np.interp(STEP_SETTLED_S, time, out)
    start = STEP_END_S + 10e-9
    window = time >= start
    error = np.abs(out[window] - final)
    moments = time[window]
    first = error[0]
    if first < 0.1:
        raise ParamsError(f"charge step left only {first:.3f} V to settle")
    high = np.argmax(error <= 0.9 * first)
    low = np.argmax(error <= 0.5 * first)
    if error[high] > 0.9 * first or error[low] > 0.5 * first or moments[low] <= moments[high]:
        raise ParamsError("charge step response did not settle")
    return 0.4 * first / (moments[low] - moments[high])


def clip_level(time, out, summing):
    """Output at which the summing-node error has grown by CLIP_ERROR_V during the slow ramp, V."""
    ramp = time >= RAMP_START_S + 0.2e-6
    if np.count_nonzero(ramp) < 4:
        raise ParamsError("no ramp in the slew and swing output")
    error = summing[ramp]
    base = error[0]
    beyond = np.abs(error - base) > CLIP_ERROR_V
    if not np.any(beyond):
        raise ParamsError("ramp reached no clip")
    return float(out[ramp][np.argmax(beyond)])


def hard_clip(time, out):
    """Flat output at the end of the ramp, V; an output still moving there is an error."""
    if time[-1] < RAMP_END_S:
        raise ParamsError(f"the slew and swing output ends at {time[-1] * 1e6:.2f} us, before its ramp ends")
    end = float(np.interp(RAMP_END_S, time, out))
    moved = end - np.interp(RAMP_END_S - FLAT_WINDOW_S, time, out)
    if abs(moved) > CLIP_FLAT_V:
        raise ParamsError(f"output still moves {1e3 * moved:.1f} mV in the ramp's last microsecond, no flat clip")
    return end


def static_error(time, out, summing):
    """Ramp samples of output and summing-node error, the error less its share that drives the output's slope.

    Early in the ramp nearly all the error drives the moving output, and that share scales with the slope.
    """
    ramp = (time >= RAMP_START_S + 0.2e-6) & (time <= RAMP_END_S)
    moments, outputs, errors = time[ramp], out[ramp], summing[ramp]
    slope = np.gradient(outputs, moments)
    early = moments <= RAMP_START_S + 1.2e-6
    drive = np.mean(errors[early]) / np.mean(slope[early])
    return outputs, errors - drive * slope


def error_table(time, out, summing, swing, clip):
    """Static summing-node error at ERROR_POINTS outputs from the swing level to the hard clip, [output, error] pairs."""
    if not abs(clip) > abs(swing) or swing * clip <= 0:
        raise ParamsError(f"hard clip at {clip:.3f} V is not beyond the swing at {swing:.3f} V")
    side = 1.0 if clip > 0 else -1.0
    outputs, errors = static_error(time, out, summing)
    reach = np.maximum.accumulate(side * outputs)
    # points crowd toward the clip, where the error turns steep
    states = clip - (clip - swing) * (1 - np.linspace(0, 1, ERROR_POINTS)) ** 2
    levels = side * states

    # the output only approaches its clip, so the last point takes the error where it first comes within CLIP_FLAT_V
    levels[-1] -= CLIP_FLAT_V
    rows = []
    for state, level in zip(states, levels):
        index = int(np.argmax(reach >= level))
        rows.append([float(state), float(errors[index])])
    values = side * np.array([error for _, error in rows])
    if values[0] <= 0 or np.any(np.diff(values) < 0):
        raise ParamsError(f"summing-node error does not grow from the swing at {swing:.3f} V to the clip at {clip:.3f} V")
    return rows


def slew_and_swing(data):
    """Per OTA: least slew of either direction, and on either side the swing, the hard clip and the error table."""
    time = data[:, 0]
    result = {}
    for ota, base in (("ota1", 1), ("ota2", 9)):
        slews = []
        sides = {}
        for column in (base, base + 4):
            out = data[:, column] - data[:, column + 1]
            summing = data[:, column + 2] - data[:, column + 3]
            slews.append(slew_rate(time, out))
            swing = clip_level(time, out, summing)
            clip = hard_clip(time, out)
            sides["high" if swing > 0 else "low"] = (swing, clip, time, out, summing)
        if sorted(sides) != ["high", "low"]:
            swings = [side[0] for side in sides.values()]
            raise ParamsError(f"{ota} swings to {min(swings):.3f} and {max(swings):.3f} V, not either side of zero")
        figures = {"slew_v_per_s": min(slews)}
        for name, (swing, clip, *columns) in sides.items():
            figures[f"swing_{name}_v"] = swing
            figures[f"clip_{name}_v"] = clip
            figures[f"summing_error_{name}"] = error_table(*columns, swing, clip)
        result[ota] = figures
    return result


# comparator


def trip_points(data, period):
    """Rising and falling trip points of the comparator ramp, V, each midway between two decisions."""
    time, p1, diff, bit, supply = data.T
    half = supply[0] / 2
    falls = np.nonzero((p1[:-1] > half) & (p1[1:] <= half))[0] + 1
    if len(falls) < 4:
        raise ParamsError("comparator run has too few decisions")
    inputs = diff[falls]
    decisions = np.interp(time[falls] + period / 4, time, bit) > half
    rising = falling = None
    for index in range(1, len(falls)):
        if decisions[index] != decisions[index - 1]:
            middle = (inputs[index] + inputs[index - 1]) / 2
            if decisions[index] and inputs[index] > inputs[index - 1] and rising is None:
                rising = middle
            elif not decisions[index] and inputs[index] < inputs[index - 1] and falling is None:
                falling = middle
            else:
                raise ParamsError("comparator flipped against its input ramp")
    if rising is None or falling is None:
        raise ParamsError("comparator did not trip both ways within its ramp")
    return float(rising), float(falling)


# simulations


def render(name, destination, values):
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise ParamsError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    with open(destination, "w") as handle:
        handle.write(text)


def ngspice(folder, deck, values):
    """Run one deck of model/decks in its own folder; returns its log."""
    os.makedirs(folder, exist_ok=True)
    render(deck, os.path.join(folder, deck), values)
    return run_deck(folder, deck)


def bench_deck(name, header, netlist, parameters=None):
    """A deck of benches/ on the corner's header and netlist, ahead of the deck's own includes."""
    path = os.path.join(ROOT, "benches", name)
    if not os.path.isfile(path):
        raise ParamsError(f"benches/{name} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2:
        raise ParamsError(f"benches/{name} holds no deck")
    for key in parameters or {}:
        if any(re.match(rf"\s*\.param\b.*\b{key}\s*=", line, re.IGNORECASE) for line in lines):
            raise ParamsError(f"benches/{name} sets {key} itself")
    # ngspice keeps the first definition of a subcircuit, so the netlist's cells come before the deck's own
    head = [f".include {header}", f".include {netlist}"]
    head += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    return "\n".join([lines[0]] + head + lines[1:]) + "\n"


def run_deck(folder, deck):
    """Run a deck already written in folder; returns its log."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    path = os.path.join(folder, deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, deck.replace(".sp", ".log")), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise ParamsError(f"ngspice failed on {path} (exit {result.returncode})")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise ParamsError(f"{path}: {line.strip()}")
        # a failed operating point quietly becomes a transient one, which leaves latches undecided
        if re.search(r"transient op started", line, re.IGNORECASE):
            raise ParamsError(f"{path}: the operating point fell back to a transient")
    return text


def corner_values():
    values = {"ROOT": ROOT}
    for key, variable in (("HEADER", "SIGNOFF_HEADER"), ("NETLIST", "SIGNOFF_NETLIST")):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            raise ParamsError(f"${variable} does not name a file")
        values[key] = path
    return values


def ota_loop(work, values, mode, ota):
    name = f"ota{ota}_mode_{mode.lower()}"
    text = ngspice(os.path.join(work, name), "ota_loop.sp", dict(values, MODE=MODES[mode], OTA=ota))
    figures = parse_figures(text)
    gain_db = need(figures, "gain_db", name)
    # the first integrator integrates in phase 2, the second in phase 1
    crossover = need(figures, "ugf_mhz", name) * 1e6 if ota == 1 else phase1_crossover(text)
    return {"gain_db": gain_db, "gain": 10 ** (gain_db / 20), "loop_crossover_hz": crossover}


def mode_params(work, values, mode):
    section = {"ota1": ota_loop(work, values, mode, 1), "ota2": ota_loop(work, values, mode, 2)}

    folder = os.path.join(work, f"slew_mode_{mode.lower()}")
    table = os.path.join(folder, "slew_swing.dat")
    ngspice(folder, "slew_swing.sp", dict(values, MODE=MODES[mode], OUT=table))
    for ota, figures in slew_and_swing(read_table(table, 17)).items():
        section[ota].update(figures)

    folder = os.path.join(work, f"noise_mode_{mode.lower()}")
    table = os.path.join(folder, "noise.dat")
    figures = parse_figures(ngspice(folder, "noise.sp", dict(values, MODE=MODES[mode], OUT=table)))
    for name, limit in (("op_cm_error_mv", 20), ("sum_cm_error_mv", 20), ("servo_lowpass_uv", 1)):
        if abs(need(figures, name, "noise deck")) > limit:
            raise ParamsError(f"noise deck operating point is off: {name} = {figures[name]}")
    spectrum = read_table(table, 2)
    white, flicker, slope, worst = fit_noise(spectrum[:, 0], spectrum[:, 1])
    sampled = need(figures, "sampled_v", "noise deck")
    if not sampled > 0:
        raise ParamsError(f"sampled wideband noise is {sampled} V")
    section["noise"] = {"white_v2_per_hz": white, "flicker_v2_per_hz_at_1hz": flicker, "slope": slope,
                        "fit_worst_error": worst, "sampled_v": sampled}
    return section, need(figures, "cs1_f", "noise deck")


def comparator(work, values):
    folder = os.path.join(work, "comparator")
    table = os.path.join(folder, "comparator.dat")
    ngspice(folder, "comparator.sp", dict(values, OUT=table, PERIOD=COMPARATOR_PERIOD_S))
    rising, falling = trip_points(read_table(table, 5), COMPARATOR_PERIOD_S)
    return {"offset_v": (rising + falling) / 2, "hysteresis_v": rising - falling,
            "rising_trip_v": rising, "falling_trip_v": falling}


# block decks of the capacitor ratios and the figures that each prints
RATIO_DECKS = (("integrator1.sp", ("g1",)), ("integrator2.sp", ("g2", "g3")))


def ratios(work, values):
    """G1 of the first integrator with its extracted wiring, G2 and G3 of the second, from their block decks."""
    result = {}
    for deck, names in RATIO_DECKS:
        folder = os.path.join(work, deck.replace(".sp", ""))
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, deck), "w") as handle:
            handle.write(bench_deck(deck, values["HEADER"], values["NETLIST"]))
        figures = parse_figures(run_deck(folder, deck))
        for name in names:
            result[name] = need(figures, name, deck)
    try:
        run.check_ratios(result)
    except run.ModelError as error:
        raise ParamsError(str(error)) from None
    return result


def extract(work):
    values = corner_values()
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        temperature = float(temperature)
    except (TypeError, ValueError):
        raise ParamsError(f"$SIGNOFF_TEMP is not a temperature: {temperature!r}") from None

    params = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature_c": temperature}
    params["ratios"] = ratios(work, values)
    capacitances = []
    for mode in MODES:
        params[mode], capacitance = mode_params(work, values, mode)
        capacitances.append(capacitance)
    if not 0.5e-12 < capacitances[0] < 2e-12 or not math.isclose(*capacitances, rel_tol=1e-6):
        raise ParamsError(f"cs1 reads {capacitances}")
    params["cs1_f"] = capacitances[0]
    params["comparator"] = comparator(work, values)
    return params


def summary(params):
    lines = [f"corner {params['corner']}, {params['temperature_c']:g} C, cs1 {params['cs1_f'] * 1e12:.4f} pF",
             "capacitor ratios: G1 {g1:.4f}, G2 {g2:.4f}, G3 {g3:.4f}".format(**params["ratios"]),
             "comparator offset {:.1f} uV, hysteresis {:.1f} uV".format(
                 params["comparator"]["offset_v"] * 1e6, params["comparator"]["hysteresis_v"] * 1e6)]
    for mode in MODES:
        section = params[mode]
        for ota in ("ota1", "ota2"):
            figures = section[ota]
            lines.append(f"mode {mode} {ota}: gain {figures['gain_db']:.1f} dB, "
                         f"loop crossover {figures['loop_crossover_hz'] / 1e6:.2f} MHz, "
                         f"slew {figures['slew_v_per_s'] / 1e6:.2f} V/us, swing {figures['swing_low_v']:.3f} to "
                         f"{figures['swing_high_v']:.3f} V, hard clip {figures['clip_low_v']:.3f} to "
                         f"{figures['clip_high_v']:.3f} V")
        noise = section["noise"]
        lines.append(f"mode {mode} ota1 noise: white {math.sqrt(noise['white_v2_per_hz']) * 1e9:.1f} nV/rtHz, "
                     f"{math.sqrt(noise['flicker_v2_per_hz_at_1hz']) * 1e6:.3f} uV/rtHz at 1 Hz, "
                     f"slope {noise['slope']:.3f}, fit within {100 * noise['fit_worst_error']:.1f} %, "
                     f"sampled {noise['sampled_v'] * 1e6:.1f} uV rms")
    return "\n".join(lines)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not os.path.isdir(work):
        print("params: $SIGNOFF_DIR does not name a folder", file=sys.stderr)
        return 1
    try:
        params = extract(os.path.join(work, "blocks"))
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(work, PARAMS_FILE), "w") as handle:
        json.dump(params, handle, indent=2)
    print(summary(params))
    return 0


if __name__ == "__main__":
    sys.exit(main())
