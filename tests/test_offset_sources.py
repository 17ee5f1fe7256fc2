import math
import shutil
from pathlib import Path

import pytest

from study import offset_sources as study

CASES = Path(__file__).parent / "cases"
# lines of the kit's combined model files, trimmed to the two devices and three constants that the parser reads
KIT = Path(__file__).parent / "fixtures" / "offset_sources_kit"


def test_shares_add_variances_not_sigmas():
    table, total = study.shares([("pair", 0.3), ("pair", -0.4), ("sources", 1.2)])
    assert table["pair"][0] == pytest.approx(0.5)
    assert table["sources"][0] == pytest.approx(1.2)
    assert total == pytest.approx(1.3)
    assert table["pair"][1] == pytest.approx(0.25 / 1.69)
    assert table["sources"][1] == pytest.approx(1.44 / 1.69)


def test_shares_refuse_nothing_and_nan():
    with pytest.raises(study.StudyError):
        study.shares([("pair", 0.0)])
    with pytest.raises(study.StudyError):
        study.shares([("pair", float("nan")), ("sources", 1.0)])


def test_sensitivity_keeps_the_sign_of_the_shift():
    assert study.sensitivity(1.5, 1.0, 0.002) == pytest.approx(250.0)
    assert study.sensitivity(1.5, 1.0, -0.002) == pytest.approx(-250.0)
    assert study.sensitivity(0.5, 1.0, 0.002) == pytest.approx(-250.0)
    with pytest.raises(study.StudyError):
        study.sensitivity(1.5, 1.0, 0.0)


def test_sigma_interval_of_twenty_seeds():
    # the datasheet's 1.49 mV from 20 seeds lies between 1.13 and 2.18 mV at 95 %
    low, high = study.sigma_interval(1.49, 19)
    assert low == pytest.approx(1.133, abs=0.005)
    assert high == pytest.approx(2.175, abs=0.01)
    assert study.chi2_quantile(0.975, 19) == pytest.approx(32.852, rel=0.003)
    assert study.chi2_quantile(0.025, 19) == pytest.approx(8.907, rel=0.003)
    with pytest.raises(study.StudyError):
        study.sigma_interval(1.0, 2)


def test_worst_in_either_order():
    assert study.worst([0.1, -0.3, 0.2]) == -0.3
    assert study.worst([0.2, -0.3, 0.1]) == -0.3
    assert study.worst([0.3, -0.1]) == 0.3
    assert study.worst([-0.1, 0.3]) == 0.3
    with pytest.raises(study.StudyError):
        study.worst([])


def test_kit_sigmas():
    kit = str(KIT)
    constants = study.kit_constants(kit)
    text = (KIT / "models_fet.spice").read_text()
    nfet = study.geometry_factor(study.model_block(text, "sky130_fd_pr__nfet_01v8"), "sky130_fd_pr__nfet_01v8")
    pfet = study.geometry_factor(study.model_block(text, "sky130_fd_pr__pfet_01v8_lvt"), "sky130_fd_pr__pfet_01v8_lvt")
    # a folding source, 3.356 mV um over sqrt(48.06 um2) times the kit's geometry factor of 0.99841
    assert study.threshold_sigma("sky130_fd_pr__nfet_01v8", 8.01, 6, constants, nfet) == pytest.approx(4.8333e-4, rel=1e-3)
    # an input device, 10.89 mV um over sqrt(240 um2)
    assert study.threshold_sigma("sky130_fd_pr__pfet_01v8_lvt", 240, 1, constants, pfet) == pytest.approx(7.0294e-4, rel=1e-4)
    # a unit of 11.03 um, 11.18 um with the edge term
    assert study.capacitor_sigma(11.03, 11.03, constants) == pytest.approx(4.7e-3 / 11.18, rel=1e-4)
    with pytest.raises(study.StudyError):
        study.threshold_sigma("sky130_fd_pr__nfet_01v8_lvt", 1, 0.15, constants, "1")


def test_garbled_kit_is_refused():
    text = (CASES / "offset_sources_kit_garbled" / "models_fet.spice").read_text()
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"):
        with pytest.raises(study.StudyError):
            study.geometry_factor(study.model_block(text, model), model)
    with pytest.raises(study.StudyError):
        study.model_block(text, "sky130_fd_pr__nfet_01v8_lvt")


def test_missing_kit_is_refused(tmp_path):
    shutil.copy(KIT / "models_global.spice", tmp_path)
    with pytest.raises(study.StudyError):
        study.kit_constants(str(tmp_path))


def test_figures_of_a_run():
    found = study.figures((CASES / "offset_sources_run.log").read_text(), "case")
    assert found["offset_signed_mv"] == pytest.approx(-3.40317)
    assert found["cm_p2_mv"] == pytest.approx(-3.3139)
    for name in ("offset_sources_run_garbled.log", "offset_sources_run_missing.log"):
        with pytest.raises(study.StudyError):
            study.figures((CASES / name).read_text(), name)


def test_instance_values():
    device = {"name": "m.xint.x0.msky130_fd_pr__pfet_01v8_lvt", "parameter": "delvto"}
    text = "@m.xint.x0.msky130_fd_pr__pfet_01v8_lvt[delvto] = -1.250000e-03\n"
    assert study.instance_values(text, [device], "case")[device["name"]] == pytest.approx(-1.25e-3)
    with pytest.raises(study.StudyError):
        study.instance_values(text.replace("x0.", "x15."), [device], "case")
    with pytest.raises(study.StudyError):
        study.instance_values(text.replace("-1.25", "-1.2.5"), [device], "case")


def test_header_switches_mismatch(tmp_path):
    shutil.copy(CASES / "offset_sources_run.sp", tmp_path / "run.sp")
    with pytest.raises(study.StudyError):
        study.header(str(tmp_path), mismatch=False)
    (tmp_path / "run.sp").write_text((CASES / "offset_sources_run.sp").read_text() + ".include cells.spice\n")
    off = study.header(str(tmp_path), mismatch=False)
    assert ".param MC_MM_SWITCH=0" in off and "MC_MM_SWITCH=1" not in off
    assert off.endswith(f".include {tmp_path / 'cells.spice'}")
    assert ".param MC_MM_SWITCH=1" in study.header(str(tmp_path), mismatch=True)


def device(path, model, nets):
    return {"path": tuple(path.split(".")), "model": model, "local": nets}


def test_groups_from_nets():
    pfet = "sky130_fd_pr__pfet_01v8_lvt"
    nfet = "sky130_fd_pr__nfet_01v8"
    assert study.group_of(device("xint.x0", pfet, ["xota_foldn", "sump", "xota_tail", "xota_tail"])) == "input pair"
    assert study.group_of(device("xint.x5", nfet, ["vss", "cmfb", "xota_foldn", "vss"])) == "NMOS folding sources"
    assert study.group_of(device("xint.x10", pfet, ["vdd", "ib", "xota_srcp", "vdd"])) == "PMOS sources"
    assert study.group_of(device("xint.x50", pfet, ["vdd", "ib", "xota_tail", "vdd"])) == "tail and bias"
    assert study.group_of(device("xint.x58", nfet, ["xota_foldn", "xota_ncas", "outn", "vss"])) == "cascodes"
    assert study.group_of(device("xint.x61", nfet + "_lvt", ["xota_rbp", "p2", "cmfb", "vss"])) == "CMFB switches"
    assert study.group_of(device("xint.x26", nfet + "_lvt", ["sump", "p2", "topn", "vss"])) == "integrator switches"
    assert study.group_of(device("xclock.xp1_n", nfet, ["p1", "p1_sharp", "0", "0"])) == study.BENCH_GROUP
    assert math.isclose(len(study.GROUPS), len(set(study.GROUPS)))
