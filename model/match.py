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
DECK = os.path.join(params.ROOT, "benches", "modulator.sp")
DECIMATOR = os.path.join(params.ROOT, "build", "rtl", "gwasd2_sinc3.vvp")


class MatchError(Exception):
    pass


def transient_deck(vin, header, netlist):
    """benches/modulator.sp at one input, on the corner's header and netlist."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    replacements = (
        (".include spice/gwasd2_modulator.sp",
         f".include {header}\n.include {netlist}\n.include {params.ROOT}/spice/gwasd2_modulator.sp"),
        (".param vin=0 mode=0", f".param vin={vin} mode={params.MODES[MODE]}"),
        ('sim_args=["$ROOT/build/rtl/gwasd2_sinc3.vvp"]', 'sim_args=["sinc3.vvp"]'),
    )
    for old, new in replacements:
        if old not in body:
            raise MatchError(f"benches/modulator.sp no longer holds {old!r}")
        body = body.replace(old, new)
    return f"gwasd2 modulator at {vin:+.1f} V for model_match\n{body}\n"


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


def transistor_bits(folder, vin):
    with open(os.path.join(folder, "modulator.log")) as handle:
        for line in handle:
            if re.match(r"\s*error\b", line, re.IGNORECASE):
                raise MatchError(f"{folder}: {line.strip()}")
    try:
        columns = modulator.read_columns(os.path.join(folder, "modulator.dat"))
        _, bits, _, _ = modulator.figures(columns, vin)
    except modulator.MeasureError as error:
        raise MatchError(f"{folder}: {error}") from None
    return bits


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
        for vin, run_folder in zip(INPUTS_V, runs):
            transistor = counted_density(transistor_bits(run_folder, vin))
            model = counted_density(model_bits(runner, parameters, vin, folder))
            differences.append(abs(model - transistor))
            print(f"{vin:+.1f} V: ones density {transistor:.4f} on transistors, {model:.4f} in the model")
    except (MatchError, params.ParamsError, run.ModelError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        for process, log in processes:
            process.kill()
            process.wait()
            log.close()
        return 1
    print(f"density_diff = {max(differences):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
