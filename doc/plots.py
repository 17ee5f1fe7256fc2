"""Writes the datasheet's PNG plots from a finished signoff run of the modulator bench.

    python3 doc/plots.py build/signoff/gwasd2/spec/modulator/tt_mode_0.0_vin_0.2
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import modulator  # noqa: E402

CYCLES_SHOWN = 48


def integrator_plot(folder, target):
    columns = modulator.read_columns(os.path.join(folder, "modulator.dat"))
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
    figure.suptitle(os.path.basename(os.path.normpath(folder)).replace("_", " "), fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py RUN_FOLDER")
    integrator_plot(sys.argv[1], os.path.join(os.path.dirname(os.path.abspath(__file__)), "modulator_states.png"))
