"""Runs each block's shortest bench at the crossings of crossings.toml and writes doc/crossings.rst."""

import concurrent.futures
import csv
import datetime
import os
import re
import statistics
import subprocess
import sys

CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
REPORT = "doc/crossings.rst"

CROSSINGS = (
    ("ss_hot_low", "ss, 85 C, 1.71 V, passives high"),
    ("ff_hot_low", "ff, 85 C, 1.71 V, passives low"),
    ("ff_cold_high", "ff, -20 C, 1.89 V, passives low"),
    ("ss_cold_passives_low", "ss, -20 C, 1.71 V, passives low"),
    ("ff_hot_passives_high", "ff, 85 C, 1.89 V, passives high"),
)

# block, bench, extra arguments of signoff sim
BENCHES = (
    ("unit switch", "switch", []),
    ("clock and comparator", "timing", []),
    ("bias and first OTA", "ota1_ac", ["--at", "mode=0,1"]),
    ("first OTA noise", "noise", ["--at", "mode=0,1"]),
    ("second OTA", "ota2_ac", ["--at", "mode=0,1"]),
    ("first integrator", "offset", ["--samples", "2"]),
    ("whole modulator and second integrator", "modulator", ["--at", "vin=0.2", "--at", "mode=1"]),
)

MISMATCH_CORNERS = ("ss_cold", "ff_hot")
SAMPLES = 20

# --report rewrites the report from the runs already in build/crossings
REPORT_ONLY = "--report" in sys.argv[1:]

RUN_LINE = re.compile(r"^(\w+) (\w+)([^:]*): (.+)$")


class CrossingError(Exception):
    pass


def simulate(config, bench, corner, extra, out, cores=1):
    if REPORT_ONLY:
        if not os.path.isfile(out + ".log"):
            raise CrossingError(f"no earlier run at {out}")
        with open(out + ".log") as handle:
            return handle.read()
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(cores), "--out", out] + extra
    run = subprocess.run(command, capture_output=True, text=True)
    with open(out + ".log", "w") as handle:
        handle.write(run.stdout + run.stderr)
    return run.stdout


def run_lines(text, bench):
    """Every figure that the runs of one bench printed, keyed by the run's conditions."""
    runs = []
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if match and match.group(1) == bench:
            runs.append((match.group(3).strip() or "nominal", match.group(4)))
    return runs


def table_rows(folder):
    """Rows of signoff's own table for one run, with its status."""
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.isfile(path):
        raise CrossingError(f"no table at {path}")
    rows = []
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.startswith("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"{path}: unexpected row {line}")
        about, limit, worst, unit, where, _, _, status = cells
        rows.append((about, limit, f"{worst} {unit}".strip(), where, status))
    return rows


def offset_spread(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise CrossingError(f"no values at {path}")
    with open(path) as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "offset"]
    if len(values) != SAMPLES:
        raise CrossingError(f"{path}: {len(values)} offset samples, not {SAMPLES}")
    return values


SEED_FIGURES = ("offset_mv", "offset_signed_mv", "cm_p1_mv", "cm_p2_mv")


def seed_figures(folder, corner):
    """Each mismatch sample's printed figures, from its own log, in seed order."""
    table = []
    for sample in range(1, SAMPLES + 1):
        path = os.path.join(folder, "spec", "offset", f"{corner}_sample_{sample}", "run.log")
        if not os.path.isfile(path):
            raise CrossingError(f"no log at {path}")
        with open(path) as handle:
            text = handle.read()
        row = []
        for name in SEED_FIGURES:
            found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise CrossingError(f"{path}: {name} printed {len(found)} times")
            row.append(float(found[0]))
        table.append(row)
    return table


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines.extend("     - " + cell for cell in row[1:])
    return lines + [""]


def main():
    jobs = int(os.environ.get("JOBS", "4"))
    os.makedirs(OUT, exist_ok=True)
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # longest first: the mismatch runs, then the whole modulator
        for corner in MISMATCH_CORNERS:
            out = os.path.join(OUT, "mismatch", corner)
            tasks[("mismatch", corner)] = pool.submit(
                simulate, "signoff/gwasd2.toml", "offset", corner, ["--samples", str(SAMPLES)], out, 2)
        for block, bench, extra in reversed(BENCHES):
            for corner, _ in CROSSINGS:
                out = os.path.join(OUT, corner, bench)
                tasks[(corner, bench)] = pool.submit(simulate, CONFIG, bench, corner, extra, out)
        results = {key: task.result() for key, task in tasks.items()}

    lines = [
        "Corner crossings",
        "================",
        "",
        f"Generated by ``make crossings`` (``crossings/crossings.py``) on {datetime.date.today().isoformat()}; do not edit by hand.",
        "Each block's shortest bench was run once with ``signoff sim`` on the corners of ``crossings/crossings.toml``,",
        "with the drawn cells extracted where ``signoff/gwasd2.toml`` gives them a layout. The status column is signoff's own.",
        "The offset bench runs two mismatch samples at each crossing, and the modulator one run at +0.2 V in mode H.",
        "Because that run is forced to mode H, signoff also judges the mode-L power row on it, so that row's status",
        "does not apply here. The power rows are judged in mode L and mode H at tt in CI.",
        "",
    ]
    missing = []
    for corner, words in CROSSINGS:
        title = f"{corner} ({words})"
        lines += [title, "-" * len(title), ""]
        figures = []
        for block, bench, _ in BENCHES:
            runs = run_lines(results[(corner, bench)], bench)
            if not runs:
                missing.append(f"{bench} at {corner}")
                figures.append([block, bench, "no run finished", "see the log"])
            for conditions, printed in runs:
                figures.append([block, bench, conditions, printed.replace(", ", " ")])
        lines += rst_table(["Block", "Bench", "Conditions", "Figures as printed"], figures)
        rows = []
        for _, bench, _ in BENCHES:
            try:
                rows += [list(row) for row in table_rows(os.path.join(OUT, corner, bench))]
            except CrossingError as error:
                missing.append(str(error))
        lines += rst_table(["Row", "Limit", "Worst", "Where", "Status"], rows)

    lines += ["Mismatch spread", "---------------", ""]
    spread = []
    for corner in MISMATCH_CORNERS:
        try:
            values = offset_spread(os.path.join(OUT, "mismatch", corner))
        except CrossingError as error:
            missing.append(str(error))
            continue
        spread.append([corner, f"{min(values):.3f}", f"{max(values):.3f}", f"{statistics.mean(values):.3f}",
                       f"{statistics.stdev(values):.3f}"])
    lines += ["Offset magnitude of the first integrator over the 20 seeds of the offset row, in mV.", ""]
    lines += rst_table(["Corner", "Least", "Greatest", "Mean", "Standard deviation"], spread)

    for corner in MISMATCH_CORNERS:
        try:
            seeds = seed_figures(os.path.join(OUT, "mismatch", corner), corner)
        except CrossingError as error:
            missing.append(str(error))
            continue
        signed = [row[1] for row in seeds]
        lines += [f"Each seed at {corner}, in mV: the offset's magnitude and sign, and OTA1's output common mode off VCM",
                  "late in each phase (the mean over the phase's last tenth, the largest over cycles 37 to 41).",
                  f"The signed offset has a mean of {statistics.mean(signed):.3f} mV and a standard deviation of "
                  f"{statistics.stdev(signed):.3f} mV.", ""]
        lines += rst_table(["Seed", "Offset", "Signed offset", "Phase 1 common mode", "Phase 2 common mode"],
                           [[str(seed)] + [f"{value:.3f}" for value in row] for seed, row in enumerate(seeds, 1)])

    with open(REPORT, "w") as handle:
        handle.write("\n".join(lines))
    if missing:
        print("crossings incomplete:\n  " + "\n  ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
