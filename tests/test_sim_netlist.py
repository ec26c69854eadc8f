import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "sim_netlist.py"
spec = importlib.util.spec_from_file_location("sim_netlist", SCRIPT)
sim_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sim_netlist)

EXTRACTED = """* bipolar_array, extracted by Magic
.subckt bipolar_array a2 a1 b2 b1 e5 vss
X0 b2 b2 b1 vss npn13g2 nx=1
X1 a2 b2 e5 vss npn13g2 nx=1
C0 a2 vss 1.5f
.ends bipolar_array
"""


def test_every_npn_loses_self_heating():
    print("both npn13G2 lines get selft=0, the capacitor does not")
    text, count = sim_netlist.without_self_heating(EXTRACTED)
    assert count == 2
    lines = text.splitlines()
    assert lines[2] == "X0 b2 b2 b1 vss npn13g2 nx=1 selft=0"
    assert lines[3] == "X1 a2 b2 e5 vss npn13g2 nx=1 selft=0"
    assert lines[4] == "C0 a2 vss 1.5f"


def test_netlist_without_npn_or_subcircuit_fails():
    print("a netlist with no npn13G2, or no subcircuit, must fail")
    with pytest.raises(ValueError):
        sim_netlist.without_self_heating("* empty\n.subckt x a\n.ends\n")
    with pytest.raises(ValueError):
        sim_netlist.without_self_heating("X0 b2 b2 b1 vss npn13g2 nx=1\n")


def test_instance_that_sets_self_heating_fails():
    print("an instance that already sets selft must fail, not be set twice")
    with pytest.raises(ValueError):
        sim_netlist.without_self_heating(EXTRACTED.replace("X0 b2 b2 b1 vss npn13g2 nx=1", "X0 b2 b2 b1 vss npn13g2 nx=1 selft=1"))
