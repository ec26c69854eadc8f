import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sat_probe", ROOT / "benches" / "sat_probe.py")
sat_probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sat_probe)

CORE = """* jabtrim bandgap core
.subckt bandgap_core vref a1 vdd vss
xa1 vref a1 pbias vdd vss opamp_a1
xtrim vref vdd vss trim_ladder
.ends
"""

SCHEMATIC = """** sch_path: opamp_a1.sch
.subckt opamp_a1 inp inn out vdd vss
XMI1 f1 inn tail vss sg13_hv_nmos w=20u l=8u ng=2 m=1
XMOP out gp vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends
"""

EXTRACTED = """* opamp_a1, extracted by Magic
.subckt opamp_a1 inp inn out vdd vss
X0 tail inn f1 vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u
X1 vss vss vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=8u
X2 f1 inn tail vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u
X3 vdd gp out vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
.ends
"""

LADDER = """.subckt trim_ladder vref vdd vss
XM0 tap1 g0 vref vref sg13_hv_pmos w=400u l=0.4u ng=40 m=1
.ends
"""

TOP = ["vref", "a1", "vdd", "0"]


@pytest.fixture(autouse=True)
def no_exclusions(monkeypatch):
    monkeypatch.setattr(sat_probe, "EXCLUDED", {})


def derive(schematic=SCHEMATIC, extracted=EXTRACTED):
    netlists = {"opamp_a1": schematic, "trim_ladder": LADDER}
    layouts = {"opamp_a1": extracted} if extracted is not None else {}
    return sat_probe.derive(CORE, netlists, layouts, TOP)


def test_fingers_are_found_by_their_nets():
    print("MI1 is probed on both fingers, MOP on its one device, the ladder is left out")
    text, count = derive()
    assert count == 2
    assert "@n.xcore.xa1.x0.nsg13_hv_nmos[vds]" in text
    assert "@n.xcore.xa1.x2.nsg13_hv_nmos[vds]" in text
    assert "@n.xcore.xa1.x3.nsg13_hv_pmos[vdss]" in text
    assert "x1.nsg13_hv_nmos" not in text
    assert "abs(v(xcore.xa1.tail) - v(xcore.xa1.f1))" in text
    assert "abs(v(vdd) - v(xcore.pbias))" in text
    assert "* xtrim (trim_ladder) left out" in text
    assert "set sat_device = xa1.MOP" in text


def test_schematic_device_is_probed_by_name():
    print("without an extracted view the schematic names are probed")
    text, _ = derive(extracted=None)
    assert "@n.xcore.xa1.xmi1.nsg13_hv_nmos[vds]" in text
    assert "@n.xcore.xa1.xmop.nsg13_hv_pmos[vds]" in text


def test_missing_extracted_device_fails():
    print("a schematic device with no extracted finger must fail")
    with pytest.raises(ValueError, match="XMOP"):
        derive(extracted=EXTRACTED.replace("X3 vdd gp out", "X3 vdd gp out2"))


def test_missing_finger_fails():
    print("a device whose extracted fingers add up to less width must fail")
    with pytest.raises(ValueError, match="XMI1"):
        derive(extracted=EXTRACTED.replace("X2 f1 inn tail", "X2 f1 inn tail2"))


def test_stale_exclusion_fails(monkeypatch):
    print("an excluded device that is no longer in the schematic must fail")
    monkeypatch.setattr(sat_probe, "EXCLUDED", {"opamp_a1": {"XMGONE": "removed"}})
    with pytest.raises(ValueError, match="not in the schematic"):
        derive()


def test_excluded_device_is_not_probed(monkeypatch):
    print("an excluded device is named with its reason and not probed")
    monkeypatch.setattr(sat_probe, "EXCLUDED", {"opamp_a1": {"XMOP": "off in this test"}})
    text, count = derive()
    assert count == 1
    assert "* xa1.MOP left out: off in this test" in text
    assert "x3.nsg13_hv_pmos" not in text


def test_garbled_netlist_fails():
    print("a MOS line without its model in place, or without a subcircuit, must fail")
    with pytest.raises(ValueError, match="not read"):
        derive(schematic=SCHEMATIC.replace("XMOP out gp vdd vdd", "XMOP out gp vdd"))
    with pytest.raises(ValueError, match="no subcircuit"):
        derive(extracted=EXTRACTED.replace(".subckt opamp_a1", "* opamp_a1"))
    with pytest.raises(ValueError, match="not a number"):
        derive(schematic=SCHEMATIC.replace("w=4u", "w=4uu"))
