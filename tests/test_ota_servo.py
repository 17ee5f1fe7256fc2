import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["gwasd2_switch", "gwasd2_chopper", "gwasd2_bias", "gwasd2_ota1"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def shifted_deck(shift):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    bench = (ROOT / "benches" / "ota1_ac.sp").read_text().splitlines()
    body = "\n".join(bench[1:])
    default = ".param servo_shift=0"
    if default not in body:
        pytest.fail("ota1_ac.sp no longer sets servo_shift")
    body = body.replace(default, f".param servo_shift={shift}")
    lines = [
        "ota1_ac with a shifted servo target",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        ".param vdd=1.8 mode=0",
    ]
    lines += [f".include {ROOT / 'spice' / (cell + '.sp')}" for cell in CELLS]
    return "\n".join(lines) + "\n" + body + "\n"


def test_servo_shift_moves_output_common_mode(tmp_path):
    # ngspice reads the kit's compatibility settings from the working folder
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    # the decks include their fixtures by paths from the project's root
    (tmp_path / "benches").symlink_to(ROOT / "benches")
    deck = tmp_path / "shifted.sp"
    deck.write_text(shifted_deck(0.1))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=240)
    values = figures(run.stdout)

    assert "op_cm_error_mv" in values, run.stdout[-2000:] + run.stderr[-2000:]
    assert 90 <= values["op_cm_error_mv"] <= 110
    assert abs(values["sum_cm_error_mv"]) < 20
    assert "gain_db" not in values
    assert "pm_deg" not in values
