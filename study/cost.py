"""The simulation-cost study: merged fingers and transient solver settings, judged on the loop opened at the DAC gates.

Each condition first runs benches/modulator.sp closed-loop through signoff sim, for its corner's header and
netlist and for the bits that then drive benches/modulator_open.sp under every setting. Writes build/study/table.md.
"""

import concurrent.futures
import glob
import os
import re
import subprocess
import sys

from measure import modulator, open_loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "study")
OPEN_DECK = os.path.join(ROOT, "benches", "modulator_open.sp")
OFFSET_DECK = os.path.join(ROOT, "benches", "offset.sp")
DECIMATOR = os.path.join(ROOT, "build", "rtl", "gwasd2_sinc3.vvp")
CONFIG = "signoff/gwasd2.toml"

# signoff's [vars] emptied, so that the drawn cells are simulated from Magic's own extraction
FINGERS = ["-D", "merged_ota1=", "-D", "merged_integrator1="]

VIN = 0.2
CONDITIONS = (("tt", 0), ("ss_cold", 0), ("ff_hot", 0), ("tt", 1))

# name: extra .options, step limit as a fraction of the clock period, xtrtol
SETTINGS = {
    "reference": ("reltol=1e-4", 400, 7),
    "tighter": ("reltol=1e-5", 800, 7),
    "signed_off": ("", 100, 7),
    "klu": ("klu", 100, 7),
    "klu_step25": ("klu", 25, 7),
    "klu_step25_trtol14": ("klu", 25, 14),
    "klu_step10": ("klu", 10, 7),
    # newton converged ten times tighter, with the truncation tolerance of the signed-off setting
    "klu_reltol1e-4_trtol70": ("klu reltol=1e-4", 100, 70),
    "klu_reltol1e-4_trtol35": ("klu reltol=1e-4", 100, 35),
    "klu_reltol2e-4_trtol35": ("klu reltol=2e-4", 100, 35),
    "klu_reltol1e-4_trtol70_step25": ("klu reltol=1e-4", 25, 70),
}
CANDIDATES = ("signed_off", "klu", "klu_step25", "klu_step10", "klu_step25_trtol14", "klu_reltol1e-4_trtol70",
              "klu_reltol1e-4_trtol35", "klu_reltol2e-4_trtol35", "klu_reltol1e-4_trtol70_step25")

# the reference is checked against the tighter run, and the merged netlist against the fingers, at tt in mode L
CHECKED_AT = ("tt", 0)

# acceptance, against the reference at every condition
STATE_RMS_MV = 0.1
OFFSET_UV = 10.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

USAGE = {
    "accepted": r"Accepted timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
    "mosfets": r"BSIM4v5: (\d+)",
}
OFFSET_FIGURES = ("offset_signed_mv", "cm_p1_mv", "cm_p2_mv")

# --report rewrites the table from the runs already in build/study, and --add NAME,... runs those settings
# alone on the closed-loop runs already there, where they have not run yet
REPORT_ONLY = "--report" in sys.argv[1:]
ADDED = sys.argv[sys.argv.index("--add") + 1].split(",") if "--add" in sys.argv[1:-1] else []


class StudyError(Exception):
    pass


def condition_name(corner, mode):
    return f"{corner}_mode_{'h' if mode else 'l'}"


def closed_loop(corner, mode, fingers=False):
    """The closed-loop run of a condition through signoff sim; returns its run folder."""
    out = os.path.join(OUT, condition_name(corner, mode), "closed_fingers" if fingers else "closed")
    if not (REPORT_ONLY or ADDED):
        os.makedirs(os.path.dirname(out), exist_ok=True)
        command = ["signoff", "sim"] + (FINGERS if fingers else []) + [
            CONFIG, "modulator", "--corner", corner, "-j", "1", "--out", out, "--at", f"vin={VIN}", "--at", f"mode={mode}"]
        with open(out + ".log", "w") as log:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    found = glob.glob(os.path.join(out, "spec", "modulator", "*", "modulator.dat"))
    if len(found) != 1:
        raise StudyError(f"{out}: {len(found)} closed-loop runs, not one; see {out}.log")
    return os.path.dirname(found[0])


def header(run_folder):
    """The corner's header of a signoff run, up to and with its cells."""
    with open(os.path.join(run_folder, "run.sp")) as handle:
        lines = handle.read().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise StudyError(f"{run_folder}/run.sp includes no cells.spice") from None
    return "\n".join(lines[1:end] + [f".include {os.path.join(run_folder, 'cells.spice')}"])


def deck_body(path, replacements):
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.startswith(".include spice/"))
    for old, new in replacements:
        if old not in body:
            raise StudyError(f"{os.path.relpath(path, ROOT)} no longer holds {old.strip()!r}")
        body = body.replace(old, new)
    return body


def open_deck(head, mode, setting):
    options, divisor, trtol = SETTINGS[setting]
    body = deck_body(OPEN_DECK, (
        (".param vin=0 mode=0", f".param vin={VIN} mode={mode}"),
        (".options method=gear\n", f".options method=gear {options}\n"),
        (".tran {tclk/400} {tstop} 0 {tclk/100}", f".tran {{tclk/{4 * divisor}}} {{tstop}} 0 {{tclk/{divisor}}}"),
        ("set xtrtol=7", f"set xtrtol={trtol}"),
    ))
    return f"gwasd2 open loop, setting {setting}\n{head}\n{body}\n"


def ngspice(folder, deck, text, files=()):
    """One ngspice run in its own folder; returns its CPU seconds with its children."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    for name, content in files:
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    link = os.path.join(folder, "sinc3.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(DECIMATOR, link)
    with open(os.path.join(folder, deck.replace(".sp", ".log")), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, "cpu_seconds"), "w") as handle:
        handle.write(f"{seconds:.1f} {os.waitstatus_to_exitcode(status)}\n")
    return seconds


def log_text(folder, deck):
    path = os.path.join(folder, deck.replace(".sp", ".log"))
    if not os.path.isfile(path):
        raise StudyError(f"no log at {path}")
    with open(os.path.join(folder, "cpu_seconds")) as handle:
        seconds, code = handle.read().split()
    with open(path) as handle:
        text = handle.read()
    if int(code) != 0 or re.search(r"^\s*error\b|simulation\(s\) aborted|Timestep too small", text, re.I | re.M):
        raise StudyError(f"{path}: ngspice failed")
    return text, float(seconds)


def usage(folder):
    text, seconds = log_text(folder, "open.sp")
    found = {"cpu_seconds": seconds}
    for name, pattern in USAGE.items():
        values = re.findall(pattern, text)
        if len(values) != 1:
            raise StudyError(f"{folder}: {name} printed {len(values)} times")
        found[name] = int(values[0])
    return found


def offset_figures(folder):
    text, _ = log_text(folder, "offset.sp")
    found = {}
    for name in OFFSET_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise StudyError(f"{folder}: {name} printed {len(values)} times")
        found[name] = float(values[0])
    return found


def columns(folder):
    try:
        return modulator.read_columns(os.path.join(folder, "open.dat"))
    except modulator.MeasureError as error:
        raise StudyError(str(error)) from None


def verdict(result, bound_rms, bound_offset):
    fails = []
    if max(result["x1_rms_mv"], result["x2_rms_mv"]) > bound_rms:
        fails.append("state rms")
    if max(abs(result["offset1_uv"]), abs(result["offset2_uv"])) > bound_offset:
        fails.append("offset")
    if result["wrong_decisions"]:
        fails.append("decision")
    return "accepted" if not fails else "refused: " + ", ".join(fails)


def row(condition, setting, result, found, judged):
    figures = "| | | | |" if result is None else (
        f"| {result['x1_rms_mv']:.4f} | {result['x2_rms_mv']:.4f} | {result['offset1_uv']:.2f} | {result['offset2_uv']:.2f} |")
    return (f"| {condition} | {setting} {figures} {found['wrong']} | {found['accepted']} | {found['rejected']} | "
            f"{found['iterations']} | {found['mosfets']} | {found['cpu_seconds']:.0f} | {judged} |")


def judged_row(condition, setting, reference_folder, folder, bound_rms, bound_offset):
    try:
        result = open_loop.compare(columns(reference_folder), columns(folder))
        found = usage(folder)
    except (StudyError, open_loop.OpenLoopError, modulator.MeasureError) as error:
        return f"| {condition} | {setting} | | | | | | | | | | | failed: {error} |", None
    found["wrong"] = result["wrong_decisions"]
    judged = verdict(result, bound_rms, bound_offset)
    return row(condition, setting, result, found, judged), judged


def recorded_drive(run_folder):
    bits, edges, period = open_loop.recorded_bits(modulator.read_columns(os.path.join(run_folder, "modulator.dat")))
    return open_loop.drive_sources(bits, edges, period)


def run_added(pool):
    tasks = []
    for corner, mode in CONDITIONS:
        run_folder = closed_loop(corner, mode)
        base = os.path.join(OUT, condition_name(corner, mode))
        drive = [("drive.sp", recorded_drive(run_folder))]
        for name in ADDED:
            if name not in SETTINGS:
                raise StudyError(f"no setting {name}")
            if os.path.isfile(os.path.join(base, name, "cpu_seconds")):
                continue
            deck = open_deck(header(run_folder), mode, name)
            tasks.append(pool.submit(ngspice, os.path.join(base, name), "open.sp", deck, drive))
    for task in tasks:
        task.result()


def run_all(pool):
    closed = {condition: pool.submit(closed_loop, *condition) for condition in CONDITIONS}
    fingers = pool.submit(closed_loop, *CHECKED_AT, True)

    # the condition with the tighter run first, since that run is the longest
    tasks = []
    for corner, mode in sorted(CONDITIONS, key=lambda condition: condition != CHECKED_AT):
        run_folder = closed[(corner, mode)].result()
        drive = [("drive.sp", recorded_drive(run_folder))]
        base = os.path.join(OUT, condition_name(corner, mode))
        names = (["tighter"] if (corner, mode) == CHECKED_AT else []) + ["reference"] + list(CANDIDATES)
        for name in names:
            deck = open_deck(header(run_folder), mode, name)
            tasks.append(pool.submit(ngspice, os.path.join(base, name), "open.sp", deck, drive))
        if (corner, mode) == CHECKED_AT:
            checked = (base, run_folder, drive, mode)

    # the signed-off setting on Magic's fingers, and the offset deck with mismatch off on both netlists
    base, run_folder, drive, mode = checked
    fingers_folder = fingers.result()
    deck = open_deck(header(fingers_folder), mode, "signed_off")
    tasks.append(pool.submit(ngspice, os.path.join(base, "signed_off_fingers"), "open.sp", deck, drive))
    for name, folder in (("offset", run_folder), ("offset_fingers", fingers_folder)):
        text = f"gwasd2 offset, mismatch off\n{header(folder)}\n{deck_body(OFFSET_DECK, ())}\n"
        tasks.append(pool.submit(ngspice, os.path.join(OUT, name), "offset.sp", text))
    for task in tasks:
        task.result()


def report():
    lines = [
        f"Open-loop runs of benches/modulator_open.sp at {VIN:+g} V, each against the reference setting of its condition",
        f"(fitted offsets at most {OFFSET_UV:g} uV, state rms at most {STATE_RMS_MV:g} mV, no decision against the sign",
        "of x2 beyond 1 mV). The reference is judged against the tighter run to a third of those bounds, and the fingers'",
        "netlist against the merged one under the signed-off setting to the full bounds.",
        "",
        "| Condition | Setting | x1 rms, mV | x2 rms, mV | Offset 1, uV | Offset 2, uV | Wrong decisions | Accepted points | "
        "Rejected | Iterations | MOSFETs | CPU, s | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    verdicts = {}
    for corner, mode in CONDITIONS:
        condition = condition_name(corner, mode)
        base = os.path.join(OUT, condition)
        reference = os.path.join(base, "reference")
        try:
            found = usage(reference)
            _, x2, bits = open_loop.states(columns(reference))
            found["wrong"] = open_loop.wrong_decisions(bits, x2)
            lines.append(row(condition, "reference", None, found, ""))
        except (StudyError, open_loop.OpenLoopError, modulator.MeasureError) as error:
            lines.append(f"| {condition} | reference | | | | | | | | | | | failed: {error} |")
        if (corner, mode) == CHECKED_AT:
            text, _ = judged_row(condition, "reference against tighter", os.path.join(base, "tighter"), reference,
                                 STATE_RMS_MV / 3, OFFSET_UV / 3)
            lines.append(text)
            text, _ = judged_row(condition, "signed_off on the fingers against merged", os.path.join(base, "signed_off"),
                                 os.path.join(base, "signed_off_fingers"), STATE_RMS_MV, OFFSET_UV)
            lines.append(text)
        for setting in CANDIDATES:
            text, judged = judged_row(condition, setting, reference, os.path.join(base, setting), STATE_RMS_MV, OFFSET_UV)
            lines.append(text)
            verdicts.setdefault(setting, []).append(judged)

    accepted = [setting for setting in CANDIDATES if all(judged == "accepted" for judged in verdicts[setting])]
    lines += ["", "Accepted at every condition: " + (", ".join(accepted) if accepted else "none"), ""]

    lines += ["Offset deck at tt with mismatch off, in mV:", "", "| Netlist | " + " | ".join(OFFSET_FIGURES) + " |",
              "|---|" + "---|" * len(OFFSET_FIGURES)]
    for name, words in (("offset", "merged fingers"), ("offset_fingers", "Magic's fingers")):
        try:
            figures = offset_figures(os.path.join(OUT, name))
            lines.append(f"| {words} | " + " | ".join(f"{figures[key]:.4f}" for key in OFFSET_FIGURES) + " |")
        except StudyError as error:
            lines.append(f"| {words} | failed: {error} |")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(OUT, "table.md"), "w") as handle:
        handle.write(text)
    print(text)


def main():
    os.makedirs(OUT, exist_ok=True)
    if not REPORT_ONLY:
        with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "7"))) as pool:
            run_added(pool) if ADDED else run_all(pool)
    report()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, open_loop.OpenLoopError, modulator.MeasureError) as error:
        print(f"cost study: {error}", file=sys.stderr)
        sys.exit(1)
