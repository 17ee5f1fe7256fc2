"""Each device group's share of the first integrator's offset variance at tt, on the extracted core."""

import concurrent.futures
import glob
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys

from model import params
from study import cost

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "study", "offset_sources")
SEEDS_OUT = os.path.join(OUT, "seeds")
DECK = os.path.join(ROOT, "benches", "offset.sp")
CONFIG = "signoff/gwasd2.toml"
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "continuous")

SEEDS = 20
JOBS = 3
FIGURES = ("offset_signed_mv", "cm_p1_mv", "cm_p2_mv")

# a MOSFET's threshold moves by this many of its own sigma, and a capacitor group by this fraction
SHIFT_SIGMAS = 2.0
CAPACITOR_SHIFT = 0.01

# the input pair again at minus two sigma, for the linearity of the shifts
LINEARITY = ("input pair",)

# the clock, the bias block and the bench's own load are run as a whole with the draws of these seeds
BENCH_SEEDS = (1, 2, 3)

GROUPS = ("input pair", "PMOS sources", "NMOS folding sources", "cascodes", "CMFB switches", "CMFB reference",
          "tail and bias", "integrator switches", "capacitors", "clock, bias block and bench load")
BENCH_GROUP = GROUPS[-1]
GM_GROUPS = ("input pair", "PMOS sources", "NMOS folding sources", "cascodes")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

REPORT_ONLY = "--report" in sys.argv[1:]
RESUME = "--resume" in sys.argv[1:]


class StudyError(Exception):
    pass


# statistics


def normal_quantile(p):
    return statistics.NormalDist().inv_cdf(p)


def chi2_quantile(p, df):
    """Wilson and Hilferty's approximation, within 0.3 % of the exact quantile from 3 degrees of freedom up."""
    if df < 3:
        raise StudyError(f"{df} degrees of freedom are too few for a sigma interval")
    k = 2 / (9 * df)
    return df * (1 - k + normal_quantile(p) * math.sqrt(k)) ** 3


def sigma_interval(sigma, df, level=0.95):
    """The interval of a true sigma from a sample sigma with df degrees of freedom."""
    tail = (1 - level) / 2
    return sigma * math.sqrt(df / chi2_quantile(1 - tail, df)), sigma * math.sqrt(df / chi2_quantile(tail, df))


def shares(contributions):
    """Group sigma in mV and share of the variance from each device's sigma contribution, keyed by group."""
    variance = {}
    for group, value in contributions:
        if not math.isfinite(value):
            raise StudyError(f"{group}: contribution {value} is not finite")
        variance[group] = variance.get(group, 0.0) + value * value
    total = sum(variance.values())
    if not total > 0:
        raise StudyError("no contribution to the offset variance")
    return {group: (math.sqrt(part), part / total) for group, part in variance.items()}, math.sqrt(total)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise StudyError("no values to take the worst of")
    return max(values, key=abs)


def sensitivity(shifted, nominal, shift):
    """Offset per volt of threshold, or per unit of relative capacitance, from one shifted run."""
    if shift == 0:
        raise StudyError("a shift of zero gives no sensitivity")
    return (shifted - nominal) / shift


# kit mismatch


def kit_constants(kit=KIT):
    path = os.path.join(kit, "models_global.spice")
    if not os.path.isfile(path):
        raise StudyError(f"no kit mismatch constants at {path}")
    with open(path) as handle:
        text = handle.read()
    found = {name: float(value) for name, value in re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    path = os.path.join(kit, "parameters_cap_nom.spice")
    if not os.path.isfile(path):
        raise StudyError(f"no kit capacitor parameters at {path}")
    with open(path) as handle:
        match = re.search(r"sw_cap_mim_dw\s*=\s*\{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", handle.read())
    if not match:
        raise StudyError(f"{path} holds no sw_cap_mim_dw")
    found["sw_cap_mim_dw"] = float(match.group(1))
    return found


def model_block(text, model):
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.M | re.S)
    if not match:
        raise StudyError(f"the kit defines no {model}")
    return match.group(0)


def geometry_factor(block, model):
    """How the kit scales a model's threshold draw: an expression in l and w, or "1" where the draw enters delvto bare."""
    lines = [line for line in block.splitlines() if f"sw_mm_vth0_{model}" in line and "AGAUSS" in line
             and not line.lstrip().startswith("*")]
    if len(lines) != 1:
        raise StudyError(f"{model}: {len(lines)} threshold mismatch terms in the kit, not one")
    if f"/sqrt(l*w*mult)" not in lines[0]:
        raise StudyError(f"{model}: the kit's mismatch term does not scale as 1/sqrt(l w mult)")
    if re.match(r"\+\s*delvto\s*=", lines[0].strip()):
        return "1"
    holder = re.match(r"\+\s*(\w+)\s*=", lines[0].strip())
    if not holder:
        raise StudyError(f"{model}: cannot read where the kit's mismatch term goes")
    name = holder.group(1)
    delvto = [line for line in block.splitlines() if re.match(r"\+\s*delvto\s*=", line.strip())]
    if len(delvto) != 1:
        raise StudyError(f"{model}: {len(delvto)} delvto lines")
    match = re.match(rf"\+\s*delvto\s*=\s*\{{{name}\*(.*)\}}\s*$", delvto[0].strip())
    if not match or not re.fullmatch(r"[0-9.eE+\-*/() lw]+", match.group(1)):
        raise StudyError(f"{model}: delvto is not {name} times a factor of l and w")
    return match.group(1)


def threshold_sigma(model, w, l, constants, factor):
    """The kit's threshold sigma of one instance in V, w its total width and l its length in um."""
    name = f"sw_mm_vth0_{model}"
    if name not in constants:
        raise StudyError(f"the kit gives no mismatch constant {name}")
    if not (w > 0 and l > 0):
        raise StudyError(f"{model}: w {w} and l {l} must be positive")
    scale = eval(factor, {"__builtins__": {}}, {"l": l, "w": w})
    return constants[name] * scale / math.sqrt(l * w)


def capacitor_sigma(w, l, constants):
    """The kit's relative sigma of one MIM unit."""
    edge = constants["sw_cap_mim_dw"] * 1e6
    return constants["sw_mm_cmim"] / math.sqrt((w + edge) * (l + edge))


# netlist


def subcircuits(text):
    cells = {}
    name = None
    for line in text.splitlines():
        line = line.split(" $")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            cells[name].append(words)
    return cells


def leaves(instances, cells, path=(), nets=None):
    """Kit devices under the instances, each with its ngspice path, model, terminal nets and parameters."""
    found = []
    for words in instances:
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "m" in parameters or "mult" in parameters:
            raise StudyError(f"{'.'.join(path + (words[0],))}: a multiplier, which this study does not read")
        cell = positional[-1].lower()
        pins = [word.lower() for word in positional[:-1]]
        name = path + (words[0].lower(),)
        if cell.startswith("sky130_fd_pr__"):
            found.append({"path": name, "model": cell, "pins": [nets(pin) if nets else pin for pin in pins],
                          "local": pins, "parameters": parameters})
        elif cell in cells:
            ports = cells[cell][0]
            mapping = dict(zip(ports, [nets(pin) if nets else pin for pin in pins]))
            prefix = ".".join(name)
            found += leaves(cells[cell][1], cells, name,
                            lambda net, mapping=mapping, prefix=prefix: mapping.get(net, f"{prefix}.{net}"))
        else:
            raise StudyError(f"{'.'.join(name)}: no subcircuit {cell}")
    return found


def read_cells(path):
    with open(path) as handle:
        text = handle.read()
    cells = {}
    for name, body in subcircuits(text).items():
        header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
        ports = [word.lower() for word in header.group(1).split() if "=" not in word]
        cells[name] = (ports, body)
    return cells


def bench_instances(text):
    """Top-level instances of the bench body, up to its control block."""
    found = []
    for line in text.split("\n.control")[0].splitlines()[1:]:
        line = line.split(" $")[0].strip()
        if line and line[0].lower() == "x":
            found.append(line.split())
    return found


def local(net):
    """A net's name inside the integrator, with the OTA's prefix of the flattened extraction taken off."""
    return net[5:] if net.startswith("xota_") else net


def group_of(device):
    """The device group of a kit device of the offset bench, from its place and its nets."""
    if device["path"][0] != "xint":
        return BENCH_GROUP
    if device["model"].startswith("sky130_fd_pr__cap"):
        return "capacitors"
    drain, gate, source, _ = [local(net) for net in device["local"]]
    channel = {drain, source}
    if gate in ("sump", "sumn", "inp", "inn"):
        return "input pair"
    if gate == "cmfb" and device["model"] == "sky130_fd_pr__nfet_01v8":
        return "NMOS folding sources"
    if gate in ("ncas", "pcas") and channel & {"outp", "outn"}:
        return "cascodes"
    if gate == "ib" and channel & {"srcp", "srcn"}:
        return "PMOS sources"
    if channel & {"rtp", "rtn", "rbp", "rbn"}:
        return "CMFB switches"
    if channel & {"vbref", "vbx"}:
        return "CMFB reference"
    inside = any(net.startswith("xota_") for net in device["local"]) or gate == "ib"
    return "tail and bias" if inside else "integrator switches"


def ngspice_name(device):
    path = ".".join(device["path"])
    if device["model"].startswith("sky130_fd_pr__cap"):
        return f"c.{path}.c1", "capacitance"
    return f"m.{path}.m{device['model']}", "delvto"


def number(device, key):
    try:
        return float(device["parameters"][key])
    except (KeyError, ValueError):
        raise StudyError(f"{'.'.join(device['path'])}: no numeric {key}") from None


def devices(cells_path, constants, kit=KIT):
    """Every kit device of the bench that can move the offset under mismatch, with its sigma and group."""
    cells = read_cells(cells_path)
    with open(DECK) as handle:
        text = handle.read()
    with open(os.path.join(kit, "models_fet.spice")) as handle:
        kit_text = handle.read()
    factors = {}
    found = []
    for device in leaves(bench_instances(text), cells):
        pins = device["pins"]
        w, l = number(device, "w"), number(device, "l")
        if device["model"].startswith("sky130_fd_pr__cap"):
            # dummies tied at both plates
            if pins[0] == pins[1]:
                continue
            device["sigma"] = capacitor_sigma(w, l, constants)
        else:
            # dummies with drain and source on one net carry no current
            if pins[0] == pins[2]:
                continue
            if device["model"] not in factors:
                factors[device["model"]] = geometry_factor(model_block(kit_text, device["model"]), device["model"])
            device["sigma"] = threshold_sigma(device["model"], w, l, constants, factors[device["model"]])
        device["group"] = group_of(device)
        device["name"], device["parameter"] = ngspice_name(device)
        device["w"], device["l"] = w, l
        found.append(device)
    return found


# decks


def header(run_folder, mismatch):
    try:
        head = cost.header(run_folder).splitlines()
    except cost.StudyError as error:
        raise StudyError(str(error)) from None
    switch = [index for index, line in enumerate(head) if line.replace(" ", "").startswith(".paramMC_MM_SWITCH=")]
    if len(switch) != 1:
        raise StudyError(f"{run_folder}/run.sp sets MC_MM_SWITCH {len(switch)} times")
    head[switch[0]] = f".param MC_MM_SWITCH={1 if mismatch else 0}"
    return "\n".join(head)


def body():
    with open(DECK) as handle:
        lines = handle.read().splitlines()[1:]
    return "\n".join(line for line in lines if not line.startswith(".include spice/"))


def shifted_deck(head, title, alters):
    text = body()
    if text.count("\nrun\n") != 1:
        raise StudyError("benches/offset.sp no longer runs its transient on one line of its own")
    lines = [f"alter @{name}[{parameter}] = {value:.9e}" for name, parameter, value in alters]
    text = text.replace("\nrun\n", "\n" + "\n".join(lines + ["run"]) + "\n")
    return f"gwasd2 offset sources, {title}\n{head}\n{text}\n"


def dump_deck(head, found, operating=()):
    text = body().split("\n.control")[0]
    prints = [f"print @{device['name']}[{device['parameter']}]" for device in found]
    if operating:
        prints += ["op"] + [f"print @{device['name']}[gm]" for device in operating]
    control = "\n".join([".control", "set num_threads=1", "set width=200"] + prints + ["quit", ".endc", ".end"])
    return f"gwasd2 offset sources, instance values\n{head}\n{text}\n{control}\n"


def ngspice(folder, deck, text):
    """One ngspice run in its own folder, unless --resume finds the same deck already run; returns CPU seconds."""
    path = os.path.join(folder, deck)
    done = os.path.join(folder, "cpu_seconds")
    if RESUME and os.path.isfile(done) and os.path.isfile(path):
        with open(path) as handle:
            if handle.read() == text:
                return 0.0
    os.makedirs(folder, exist_ok=True)
    if os.path.isfile(done):
        os.remove(done)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, deck.replace(".sp", ".log")), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    with open(done, "w") as handle:
        handle.write(f"{seconds:.1f} {os.waitstatus_to_exitcode(status)}\n")
    return seconds


def log_text(folder, deck):
    path = os.path.join(folder, deck.replace(".sp", ".log"))
    done = os.path.join(folder, "cpu_seconds")
    if not (os.path.isfile(path) and os.path.isfile(done)):
        raise StudyError(f"{folder}: no finished run")
    with open(done) as handle:
        seconds, code = handle.read().split()
    with open(path) as handle:
        text = handle.read()
    if int(code) != 0:
        raise StudyError(f"{path}: ngspice exited with {code}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.I) or re.search(r"simulation\(s\) aborted|timestep too small|"
                                                              r"transient op started|no such (device|parameter)", line, re.I):
            raise StudyError(f"{path}: {line.strip()}")
    return text, float(seconds)


def figures(text, where, names=FIGURES):
    """The deck's figures, each printed once as a finite number."""
    printed = params.parse_figures(text)
    try:
        return {name: params.need(printed, name, where) for name in names}
    except params.ParamsError as error:
        raise StudyError(str(error)) from None


def instance_values(text, found, where, parameter=None):
    """Each device's printed delvto or capacitance, or another parameter of all."""
    values = {}
    for device in found:
        pattern = rf"^@{re.escape(device['name'])}\[{parameter or device['parameter']}\]\s*=\s*(\S+)\s*$"
        matches = re.findall(pattern, text, re.M | re.I)
        if len(matches) != 1:
            raise StudyError(f"{where}: {device['name']} printed {len(matches)} times")
        try:
            values[device["name"]] = float(matches[0])
        except ValueError:
            raise StudyError(f"{where}: {device['name']} is not a number: {matches[0]!r}") from None
    return values


# runs


def seed_runs():
    """The offset row's seeds at tt through signoff sim; returns the run folder of each seed."""
    if not (REPORT_ONLY or RESUME and len(glob.glob(os.path.join(SEEDS_OUT, "spec", "offset", "tt_sample_*", "run.log"))) == SEEDS):
        command = ["signoff", "sim", CONFIG, "offset", "--corner", "tt", "--samples", str(SEEDS), "-j", str(JOBS),
                   "--out", SEEDS_OUT]
        with open(os.path.join(OUT, "seeds.log"), "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise StudyError(f"signoff sim of the seeds exited with {result.returncode}; see {OUT}/seeds.log")
    folders = {}
    for seed in range(1, SEEDS + 1):
        folder = os.path.join(SEEDS_OUT, "spec", "offset", f"tt_sample_{seed}")
        if not os.path.isfile(os.path.join(folder, "run.log")):
            raise StudyError(f"no run of seed {seed} in {SEEDS_OUT}")
        with open(os.path.join(folder, "run.sp")) as handle:
            if not re.search(rf"^\.option seed={seed}\b", handle.read(), re.M):
                raise StudyError(f"{folder}/run.sp is not drawn with seed {seed}")
        folders[seed] = folder
    return folders


def measured(folders):
    result = {}
    for seed, folder in folders.items():
        with open(os.path.join(folder, "run.log")) as handle:
            result[seed] = figures(handle.read(), f"seed {seed}", ("offset_signed_mv",))["offset_signed_mv"]
    return result


def plan(found, nominal, draws):
    """Every deck of the study after the instance values: name and alters."""
    runs = [("nominal", [])]
    for device in found:
        if device["group"] in ("capacitors", BENCH_GROUP):
            continue
        value = nominal[device["name"]] + SHIFT_SIGMAS * device["sigma"]
        runs.append((f"shift_{device['name']}", [(device["name"], "delvto", value)]))
        if device["group"] in LINEARITY:
            value = nominal[device["name"]] - SHIFT_SIGMAS * device["sigma"]
            runs.append((f"minus_{device['name']}", [(device["name"], "delvto", value)]))
    for pair, units in capacitor_groups(found).items():
        alters = [(device["name"], "capacitance", nominal[device["name"]] * (1 + CAPACITOR_SHIFT)) for device in units]
        runs.append((f"capacitors_{pair}", alters))
    bench = [device for device in found if device["group"] == BENCH_GROUP]
    for seed in BENCH_SEEDS:
        alters = [(device["name"], device["parameter"], draws[seed][device["name"]]) for device in bench]
        runs.append((f"bench_seed_{seed}", alters))
    return runs


def capacitor_groups(found):
    """Units of the integrator between the same two nets, which share one sensitivity."""
    result = {}
    for device in found:
        if device["group"] == "capacitors":
            key = "_".join(sorted(local(net) for net in device["local"]))
            result.setdefault(key, []).append(device)
    return result


def operating(found):
    """The devices whose operating-point gm is set beside their transient sensitivity."""
    return [device for device in found if device["group"] in GM_GROUPS]


def folder_of(name):
    return os.path.join(OUT, "runs", re.sub(r"[^A-Za-z0-9_.+-]", "_", name))


def simulate(pool, found, folders):
    nominal_head = header(folders[1], mismatch=False)
    tasks = {"values_nominal": pool.submit(ngspice, folder_of("values_nominal"), "values.sp",
                                           dump_deck(nominal_head, found, operating(found)))}
    for seed, folder in folders.items():
        tasks[f"values_seed_{seed}"] = pool.submit(ngspice, folder_of(f"values_seed_{seed}"), "values.sp",
                                                   dump_deck(header(folder, mismatch=True), found))
    cpu = sum(task.result() for task in tasks.values())
    nominal, draws = values(found, folders)
    tasks = [pool.submit(ngspice, folder_of(name), "offset.sp", shifted_deck(nominal_head, name, alters))
             for name, alters in plan(found, nominal, draws)]
    return cpu + sum(task.result() for task in tasks)


def values(found, folders):
    text, _ = log_text(folder_of("values_nominal"), "values.sp")
    nominal = instance_values(text, found, "nominal values")
    draws = {}
    for seed in folders:
        text, _ = log_text(folder_of(f"values_seed_{seed}"), "values.sp")
        draws[seed] = instance_values(text, found, f"values of seed {seed}")
    return nominal, draws


# report


def offset_of(name):
    text, seconds = log_text(folder_of(name), "offset.sp")
    return figures(text, name), seconds


def analyse(found, folders):
    nominal, draws = values(found, folders)
    text, _ = log_text(folder_of("values_nominal"), "values.sp")
    gm = instance_values(text, operating(found), "operating point", "gm")
    base, cpu = offset_of("nominal")
    reference = base["offset_signed_mv"]
    rows = []
    slopes = {}
    for device in found:
        if device["group"] in ("capacitors", BENCH_GROUP):
            continue
        result, seconds = offset_of(f"shift_{device['name']}")
        cpu += seconds
        shift = SHIFT_SIGMAS * device["sigma"]
        slope = sensitivity(result["offset_signed_mv"], reference, shift)
        slopes[device["name"]] = slope
        row = {"device": ".".join(device["path"]), "group": device["group"], "model": device["model"][14:],
               "w": device["w"], "l": device["l"], "sigma_mv": 1e3 * device["sigma"], "slope": slope,
               "contribution_mv": slope * device["sigma"], "gm_us": 1e6 * gm[device["name"]] if device["name"] in gm else None}
        if device["group"] in LINEARITY:
            result, seconds = offset_of(f"minus_{device['name']}")
            cpu += seconds
            row["slope_minus"] = sensitivity(result["offset_signed_mv"], reference, -shift)
        rows.append(row)
    for pair, units in capacitor_groups(found).items():
        result, seconds = offset_of(f"capacitors_{pair}")
        cpu += seconds
        slope = sensitivity(result["offset_signed_mv"], reference, CAPACITOR_SHIFT) / len(units)
        for device in units:
            slopes[device["name"]] = slope
        sigma = units[0]["sigma"]
        rows.append({"device": f"{len(units)} units {pair.replace('_', ' to ')}", "group": "capacitors",
                     "model": units[0]["model"][14:], "w": units[0]["w"], "l": units[0]["l"], "sigma_mv": None,
                     "relative_sigma": sigma, "slope": slope, "contribution_mv": slope * sigma * math.sqrt(len(units))})

    bench = []
    for seed in BENCH_SEEDS:
        result, seconds = offset_of(f"bench_seed_{seed}")
        cpu += seconds
        bench.append(result["offset_signed_mv"] - reference)
    bench_sigma = math.sqrt(sum(value * value for value in bench) / len(bench))

    table, total = shares([(row["group"], row["contribution_mv"]) for row in rows] + [(BENCH_GROUP, bench_sigma)])

    # each seed's offset from its own draws through the sensitivities
    seeds = measured(folders)
    predicted = {}
    realised = {group: [] for group in GROUPS}
    for seed in folders:
        parts = {group: 0.0 for group in GROUPS}
        for device in found:
            if device["name"] not in slopes:
                continue
            change = draws[seed][device["name"]] - nominal[device["name"]]
            if device["group"] == "capacitors":
                change /= nominal[device["name"]]
            parts[device["group"]] += slopes[device["name"]] * change
        for group in GROUPS:
            realised[group].append(parts[group])
        predicted[seed] = reference + sum(parts.values())
    residual = [seeds[seed] - predicted[seed] for seed in folders]

    # the kit's draws in units of the sigma taken from its model files, over every shifted device and seed
    normalised = [(draws[seed][device["name"]] - nominal[device["name"]]) / device["sigma"]
                  for device in found if device["group"] not in ("capacitors", BENCH_GROUP) for seed in folders]
    sample = statistics.stdev(seeds.values())
    return {"nominal_mv": base, "rows": rows, "bench_offsets_mv": bench, "bench_sigma_mv": bench_sigma,
            "groups": {group: {"sigma_mv": table[group][0], "share": table[group][1]} for group in table},
            "total_mv": total, "seeds_mv": seeds, "predicted_mv": predicted, "residual_mv": residual,
            "realised_mv": {group: statistics.pstdev(values) for group, values in realised.items()},
            "sample_sigma_mv": sample, "sample_mean_mv": statistics.mean(seeds.values()),
            "sample_interval_mv": sigma_interval(sample, SEEDS - 1),
            "draw_rms": math.sqrt(sum(z * z for z in normalised) / len(normalised)), "draws": len(normalised),
            "cpu_seconds": cpu}


def fmt(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def report(result):
    groups = result["groups"]
    bench_low, bench_high = sigma_interval(result["bench_sigma_mv"], len(BENCH_SEEDS))
    low, high = result["sample_interval_mv"]
    lines = [f"Offset sources at tt on the extracted core, benches/offset.sp with mismatch off and one device's",
             f"threshold shifted by {SHIFT_SIGMAS:g} of its kit sigma (capacitors: all units between two nets by "
             f"{100 * CAPACITOR_SHIFT:g} %).",
             f"Nominal signed offset {result['nominal_mv']['offset_signed_mv']:.4f} mV.", "",
             "| Group | Sigma contribution, mV | Share of variance |", "|---|---|---|"]
    for group in GROUPS:
        if group in groups:
            extra = f" (from {len(BENCH_SEEDS)} seeds' draws, 95 % interval {bench_low:.3f} to {bench_high:.3f})" \
                if group == BENCH_GROUP else ""
            lines.append(f"| {group} | {groups[group]['sigma_mv']:.3f}{extra} | {100 * groups[group]['share']:.1f} % |")
    lines += [f"| total | {result['total_mv']:.3f} | 100 % |", "",
              f"{SEEDS} seeds through signoff sim: mean {result['sample_mean_mv']:.3f} mV, sigma "
              f"{result['sample_sigma_mv']:.3f} mV (95 % interval of the true sigma {low:.3f} to {high:.3f} mV).",
              "Each seed's offset predicted from its own draws through the sensitivities, less the clock, bias block "
              f"and bench load: residual rms {math.sqrt(statistics.mean(r * r for r in result['residual_mv'])):.4f} mV, "
              f"largest {worst(result['residual_mv']):+.4f} mV.",
              f"The kit's draws over {result['draws']} device-seeds have an rms of {result['draw_rms']:.3f} of the "
              "sigma taken from its model files.", "",
              f"Sigma of each group's part in these {SEEDS} seeds, from their draws, mV:", "",
              "| Group | Realised sigma, mV |", "|---|---|"]
    for group in GROUPS:
        if group != BENCH_GROUP:
            lines.append(f"| {group} | {result['realised_mv'][group]:.3f} |")
    lines += ["", "| Seed | Measured, mV | Predicted, mV | Residual, mV |", "|---|---|---|---|"]
    for (seed, value), residual in zip(result["seeds_mv"].items(), result["residual_mv"]):
        lines.append(f"| {seed} | {value:.4f} | {result['predicted_mv'][seed]:.4f} | {residual:.4f} |")
    pair = [row["gm_us"] for row in result["rows"] if row["group"] == "input pair"]
    lines += ["", "Operating point at the start of the transient against the transient's sensitivity:", "",
              "| Device | Group | gm, uS | gm over the input device's | Offset per mV of threshold |", "|---|---|---|---|---|"]
    for row in result["rows"]:
        if row.get("gm_us") is not None:
            lines.append(f"| {row['device']} | {row['group']} | {row['gm_us']:.1f} | {row['gm_us'] / statistics.mean(pair):.3f} | "
                         f"{row['slope'] / 1e3:+.4f} |")
    lines += ["", "| Device | Group | Model | W, um | L, um | Sigma, mV | Offset per mV of threshold | "
                  "Contribution, mV |", "|---|---|---|---|---|---|---|---|"]
    for row in sorted(result["rows"], key=lambda row: -abs(row["contribution_mv"])):
        slope = "" if row["sigma_mv"] is None else f"{row['slope'] / 1e3:+.4f}"
        if "slope_minus" in row:
            slope += f" (minus shift {row['slope_minus'] / 1e3:+.4f})"
        sigma = fmt(row["sigma_mv"], 2) if row["sigma_mv"] is not None else f"{100 * row['relative_sigma']:.3f} % a unit"
        lines.append(f"| {row['device']} | {row['group']} | {row['model']} | {row['w']:g} | {row['l']:g} | {sigma} | "
                     f"{slope} | {row['contribution_mv']:+.4f} |")
    lines += ["", f"CPU of the study's own ngspice runs: {result['cpu_seconds']:.0f} s."]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(OUT, "table.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(OUT, "result.json"), "w") as handle:
        json.dump(result, handle, indent=1, default=str)
    print(text)


def main():
    for tool in ("ngspice", "signoff"):
        if not shutil.which(tool):
            raise StudyError(f"{tool} is not on the path")
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("$PDK_ROOT is not set")
    for path in (DECK, os.path.join(ROOT, "build", "merged", "gwasd2_integrator1.spice"), KIT):
        if not os.path.exists(path):
            raise StudyError(f"{path} is missing")
    os.makedirs(OUT, exist_ok=True)
    folders = seed_runs()
    found = devices(os.path.join(folders[1], "cells.spice"), kit_constants())
    if not REPORT_ONLY:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            simulate(pool, found, folders)
    report(analyse(found, folders))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"offset sources: {error}", file=sys.stderr)
        sys.exit(1)
