import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("cost", Path(__file__).parent.parent / "doc" / "cost.py")
cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cost)


def rusage(analysis, accepted, mosfets, loading=0.5):
    return "\n".join([
        "Total elapsed time (seconds) = 999.0 ",
        f"Netlist loading time = {loading}",
        "Subckt and Param expansion time = 0.25",
        "Netlist parsing time = 0.25",
        "Transient iterations = 123",
        f"Accepted timepoints = {accepted}",
        "Rejected timepoints = 77",
        f"Total analysis time (seconds) = {analysis}",
        "Stack = 0 bytes.",
        "",
        "Circuit Inventory",
        "",
        f"BSIM4v5: {mosfets}",
        "Capacitor: 634",
        "",
    ])


def write(root, config, bench, run, text, log="run.log"):
    folder = root / "build" / "signoff" / config / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def project(root):
    write(root, "gwasd2", "modulator", "tt_a", rusage(199.0, 52300, 229))
    write(root, "gwasd2", "modulator", "tt_b", rusage(99.0, 26150, 229))
    match = write(root, "gwasd2", "model_match", "tt", "ok\nCPU time: 700.5 s in the bench and its child processes\n",
                  "command.log")
    inner = match / "transistor_+0.2"
    inner.mkdir()
    (inner / "modulator.log").write_text(rusage(300.0, 104600, 229))
    write(root, "gwasd2", "decimator_flow", "tt", "0m0.01s 0m0.02s\n5m10.5s 1m0.5s\nroute_violations = 0\n", "command.log")
    write(root, "gwasd2_integrator1", "offset", "ff_hot_sample_1", rusage(69.0, 9400, 146))
    write(root, "gwasd2", "ota1_ac", "tt_mode_0", "No. of Data Rows : 101\ngain_db = 67.5\n")
    (root / "build" / "ci").mkdir(parents=True)
    (root / "build" / "ci" / "times.txt").write_text("0m1.0s 0m2.0s\n100m0.0s 10m0.0s\n")
    (root / "README.md").write_text(f"# x\n\n{cost.README_BEGIN}\nold\n{cost.README_END}\n\nrest\n")


def test_known_answer(tmp_path):
    project(tmp_path)
    rows, total = cost.table(tmp_path)
    found = {bench: row for _, bench, *row in rows}
    # 200 and 100 s with the netlist's reading; 200 accepted points a cycle over 261.5 cycles and 100 for the other
    assert found["modulator"][0] == 2
    assert found["modulator"][1] == pytest.approx(300.0)
    assert found["modulator"][2] == "100 to 200"
    assert found["modulator"][3] == "229"
    assert found["model_match"][1] == pytest.approx(700.5)
    assert found["model_match"][2] == "400"
    assert found["decimator_flow"][1] == pytest.approx(310.5 + 60.5)
    assert found["offset"][1] == pytest.approx(70.0)
    assert found["offset"][3] == "146"
    # an ac deck prints no rusage, so its time is not counted
    assert found["ota1_ac"][1] is None
    assert total == pytest.approx(300.0 + 700.5 + 371.0 + 70.0)


def test_readme_section(tmp_path):
    project(tmp_path)
    assert cost.main(["--commit", "abc1234", "--wall", "40 min 0 s", "--root", str(tmp_path)]) == 0
    text = (tmp_path / "README.md").read_text()
    assert "old" not in text and text.endswith("rest\n")
    assert "| gwasd2 | modulator | 2 | 300 | 100 to 200 | 229 |" in text
    # 110 minutes of children's CPU in the CI run, and half of it on 2 cores
    assert "| | the whole CI run, planted faults, build and tests included | | 6,600 |" in text
    assert "| gwasd2 | ota1_ac | 1 | not printed |" in text
    assert "about 55 min 0 s" in text


def test_missing_or_garbled_input_fails(tmp_path):
    project(tmp_path)
    write(tmp_path, "gwasd2", "modulator", "tt_c", rusage(10.0, 100, 229).replace("BSIM4v5: 229", ""))
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    write(tmp_path, "gwasd2", "modulator", "tt_c", rusage(10.0, 100, 229).replace("= 10.0", "= ten"))
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    write(tmp_path, "gwasd2", "modulator", "tt_c", "no rusage here\n")
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    (tmp_path / "build" / "ci" / "times.txt").write_text("0m1.0s 0m2.0s\n")
    assert cost.main(["--commit", "x", "--wall", "y", "--root", str(tmp_path)]) == 1


def test_times_reads_the_children_line():
    assert cost.times_seconds(["0m1.5s 0m0.5s", "2m30.0s 0m15.25s"], "here") == pytest.approx(165.25)
    with pytest.raises(cost.CostError):
        cost.times_seconds(["0m1.5s 0m0.5s", "2m30s"], "here")
