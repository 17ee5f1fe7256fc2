import pytest

from measure import core_wiring
from measure.core_wiring import WiringError

CORE = """* core
.subckt gwasd2_integrator1 vdd vss sump sumn outp outn
C0 ginp vss 100e-15
C1 xota_tail ginp 30e-15
C2 sump outn 50e-15
C3 ootp vss 20e-15
C4 botp vdd 7e-15
C5 sumn ginn 3e-15
.ends
"""

OTA = """* ota
.subckt gwasd2_ota1 vdd vss inp inn outp outn
C0 inp tail 30e-15
C1 vss inp 10e-15
C2 outp vss 5e-15
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_core_wiring_less_ota_own(tmp_path):
    totals = core_wiring.wiring(core_wiring.capacitors(write(tmp_path, "core.spice", CORE)),
                                core_wiring.capacitors(write(tmp_path, "ota.spice", OTA)))
    assert totals[("gp", "0")] == pytest.approx(90e-15)
    assert totals[("sp", "xn")] == pytest.approx(50e-15)
    assert totals[("op", "0")] == pytest.approx(15e-15)
    assert totals[("gn", "sn")] == pytest.approx(3e-15)
    assert ("sp", "0") not in totals
    assert len(totals) == 4


def test_ota_larger_than_core_is_refused(tmp_path):
    core = core_wiring.capacitors(write(tmp_path, "core.spice", CORE))
    ota = core_wiring.capacitors(write(tmp_path, "ota.spice", OTA.replace("5e-15", "25e-15")))
    with pytest.raises(WiringError):
        core_wiring.wiring(core, ota)


def test_garbled_and_missing_extractions_fail(tmp_path):
    with pytest.raises(WiringError):
        core_wiring.capacitors(write(tmp_path, "bad.spice", CORE.replace("20e-15", "twenty")))
    with pytest.raises(WiringError):
        core_wiring.capacitors(str(tmp_path / "absent.spice"))
    with pytest.raises(WiringError):
        core_wiring.capacitors(write(tmp_path, "empty.spice", "* nothing\n"))
