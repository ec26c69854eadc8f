import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("core_probe", ROOT / "benches" / "core_probe.py")
core_probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_probe)


def test_probe_core_follows_the_core():
    print("the probe core keeps every core line and adds seven sources")
    core = (ROOT / "spice" / "bandgap_core.spice").read_text()
    probe = core_probe.derive(core)
    assert ".subckt core_probe vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd vss" in probe
    for source in ("vos1 a2 a2_in", "vos2 x x_in", "vinj1 pb pb_out", "vinj2 m1g m1g_out",
                   "vr4 r4 r4_res", "ve5 e5 e5_res", "vy y_res y"):
        assert source in probe
    kept = [line for line in core.splitlines()[1:] if not line.startswith(("xa1", "xa2", "xres", ".subckt"))]
    for line in kept:
        assert line in probe.splitlines()


def test_changed_op_amp_line_fails():
    print("a core whose A2 line changed must fail")
    core = (ROOT / "spice" / "bandgap_core.spice").read_text()
    with pytest.raises(ValueError):
        core_probe.derive(core.replace("xa2 a1 x m1g", "xa2 a1 x m1g_new"))
