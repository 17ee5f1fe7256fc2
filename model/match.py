"""The model_match bench: three whole-modulator transients against the model at the same corner."""

import json
import os
import re
import subprocess
import sys

import numpy as np

from measure import modulator
from model import params, run

INPUTS_V = (-0.2, 0.0, 0.2)
MODE = "L"
SEED = 1

# input-offset fit, Gauss-Newton until a round moves both offsets by less than FIT_SETTLED_V
FIT_ROUNDS = 12
FIT_STEP_V = 1e-4
FIT_SETTLED_V = 1e-7

DECIMATOR = os.path.join(params.ROOT, "build", "rtl", "gwasd2_sinc3.vvp")


class MatchError(Exception):
    pass


def transient_deck(vin, header, netlist):
    """benches/modulator.sp at one input, on the corner's header and netlist."""
    body = params.bench_deck("modulator.sp", header, netlist)
    replacements = (
        (".param vin=0 mode=0", f".param vin={vin} mode={params.MODES[MODE]}"),
        ('sim_args=["$ROOT/build/rtl/gwasd2_sinc3.vvp"]', 'sim_args=["sinc3.vvp"]'),
    )
    for old, new in replacements:
        if old not in body:
            raise MatchError(f"benches/modulator.sp no longer holds {old!r}")
        body = body.replace(old, new)
    return body


def start_transient(folder, vin, header, netlist):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(params.SPICEINIT.format(root=params.ROOT))
    with open(os.path.join(folder, "modulator.sp"), "w") as handle:
        handle.write(transient_deck(vin, header, netlist))
    # ngspice lowers the case of the path that d_cosim is given, so the image sits beside the deck
    link = os.path.join(folder, "sinc3.vvp")
    if not os.path.isfile(DECIMATOR):
        raise MatchError(f"{DECIMATOR} is missing; make rtl builds it")
    if not os.path.lexists(link):
        os.symlink(DECIMATOR, link)
    log = open(os.path.join(folder, "modulator.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "modulator.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def transistor_run(folder, vin):
    """Bits, x1 and x2 of each cycle of one transistor run."""
    with open(os.path.join(folder, "modulator.log")) as handle:
        for line in handle:
            if re.match(r"\s*error\b", line, re.IGNORECASE):
                raise MatchError(f"{folder}: {line.strip()}")
    try:
        columns = modulator.read_columns(os.path.join(folder, "modulator.dat"))
        _, bits, _, _ = modulator.figures(columns, vin)
        x1, x2 = modulator.sampled_states(columns)
    except modulator.MeasureError as error:
        raise MatchError(f"{folder}: {error}") from None
    return bits, x1, x2


def state_run(runner, parameters, vin, bits, x1, x2, folder):
    """The model on a transistor run's bits from cycle 33, with the two integrators' input offsets fitted.

    The model starts from the transistor's states at the end of cycle 32, after the start-up that the
    startup row bounds. It has no integrator offsets, and with the bits imposed an input error of
    0.1 mV integrates to about 20 mV in x1 and a parabola near 1 V in x2 over 224 cycles, so an input
    offset of each integrator is fitted by least squares over both states. A constant cannot take up
    a wrong gain, which scales every step. Returns the offsets and the model's x1 and x2 of cycles 33
    to 256.
    """
    first = modulator.FIRST_COUNTED - 1
    start = (float(x1[first - 1]), float(x2[first - 1]), int(bits[first - 1]))
    imposed = bits[first:modulator.CYCLES]
    target = np.concatenate([x1[first:], x2[first:]])

    def trace(offsets):
        overrides = {"noise": 0, "offset1": offsets[0], "offset2": offsets[1]}
        return np.concatenate(run.states(runner, folder, MODE, imposed, parameters, dc=vin, start=start,
                                         overrides=overrides))

    # a first guess far off drives the states into the clip, so the rounds go on until the offsets settle
    offsets = np.zeros(2)
    for _ in range(FIT_ROUNDS):
        base = trace(offsets)
        slopes = [(trace(offsets + FIT_STEP_V * unit) - base) / FIT_STEP_V for unit in np.eye(2)]
        change = np.linalg.lstsq(np.column_stack(slopes), target - base, rcond=None)[0]
        offsets = offsets + change
        if np.max(np.abs(change)) < FIT_SETTLED_V:
            break
    else:
        raise MatchError(f"the offset fit at {vin:+.1f} V did not settle in {FIT_ROUNDS} rounds")
    final = trace(offsets)
    count = len(imposed)
    return offsets, final[:count], final[count:]


def spreads(offsets):
    """Largest less least fitted offset of each integrator over the inputs, from {vin: (offset1, offset2)}.

    A true offset does not depend on the input, so the spread is the model's gain error on the
    input of that integrator times the span of the inputs.
    """
    if len(offsets) < 2:
        raise MatchError("an offset spread needs at least two inputs")
    try:
        table = np.array([offsets[vin] for vin in sorted(offsets)], dtype=float)
    except (TypeError, ValueError):
        raise MatchError(f"fitted offsets are not two values an input: {offsets!r}") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise MatchError(f"fitted offsets are not two finite values an input: {offsets!r}")
    return tuple(float(value) for value in table.max(axis=0) - table.min(axis=0))


def rms(difference):
    return float(np.sqrt(np.mean(np.square(difference))))


def counted_density(bits):
    counted = np.asarray(bits[modulator.FIRST_COUNTED - 1:modulator.CYCLES])
    if len(counted) != modulator.CYCLES - modulator.FIRST_COUNTED + 1 or np.any((counted != 0) & (counted != 1)):
        raise MatchError("a record lacks a decision in cycles 33 to 256")
    return float(np.mean(counted))


def model_bits(runner, parameters, vin, folder):
    path = os.path.join(folder, f"model_{vin:+.1f}.txt")
    run.simulate(runner, path, MODE, modulator.CYCLES, SEED, parameters, dc=vin,
                 header=f"gwasd2 model bitstream, mode {MODE}, dc {vin:g} V, corner {parameters['corner']}")
    with open(path) as handle:
        text = "".join(line.strip() for line in handle if not line.startswith("#"))
    return np.array([int(character) for character in text])



def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model_match: $SIGNOFF_DIR does not name a folder", file=sys.stderr)
        return 1
    processes = []
    try:
        values = params.corner_values()
        runs = [os.path.join(folder, f"transistor_{vin:+.1f}") for vin in INPUTS_V]

        # the three transients run side by side while the block parameters are taken
        for vin, run_folder in zip(INPUTS_V, runs):
            processes.append(start_transient(run_folder, vin, values["HEADER"], values["NETLIST"]))
        parameters = params.extract(os.path.join(folder, "blocks"))
        with open(os.path.join(folder, params.PARAMS_FILE), "w") as handle:
            json.dump(parameters, handle, indent=2)
        runner = run.build(os.path.join(folder, "model_build"))
        for process, log in processes:
            code = process.wait()
            log.close()
            if code != 0:
                raise MatchError(f"ngspice exited with {code}")
        processes = []

        differences = []
        fitted = {}
        worst_state = 0.0
        for vin, run_folder in zip(INPUTS_V, runs):
            bits, x1, x2 = transistor_run(run_folder, vin)
            transistor = counted_density(bits)
            model = counted_density(model_bits(runner, parameters, vin, folder))
            differences.append(abs(model - transistor))
            print(f"{vin:+.1f} V: ones density {transistor:.4f} on transistors, {model:.4f} in the model")

            # states with the transistor run's own bits and the model's noise off, as the transient has none
            first = modulator.FIRST_COUNTED - 1
            offsets, x1_model, x2_model = state_run(runner, parameters, vin, bits, x1, x2,
                                                    os.path.join(folder, f"states_{vin:+.1f}"))
            fitted[vin] = tuple(offsets)
            x1_rms, x2_rms = rms(x1_model - x1[first:]), rms(x2_model - x2[first:])
            worst_state = max(worst_state, x1_rms, x2_rms)
            print(f"{vin:+.1f} V: state rms difference {1e3 * x1_rms:.3f} mV in x1, {1e3 * x2_rms:.3f} mV in x2, "
                  f"with fitted input offsets {1e3 * offsets[0]:.3f} and {1e3 * offsets[1]:.3f} mV")
        step = parameters["ratios"]["g1"] * run.FULL_SCALE_V
        spread1, spread2 = spreads(fitted)
    except (MatchError, params.ParamsError, run.ModelError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        for process, log in processes:
            process.kill()
            process.wait()
            log.close()
        return 1
    print(f"density_diff = {max(differences):.6g}")
    print(f"state_rms_mv = {1e3 * worst_state:.4g}")
    print(f"state_rms_step = {worst_state / step:.4g}")
    print(f"offset1_spread_uv = {1e6 * spread1:.4g}")
    print(f"offset2_spread_uv = {1e6 * spread2:.4g}")
    print(f"CPU time: {run.cpu_seconds():.1f} s in the bench and its child processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
