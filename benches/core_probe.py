#!/usr/bin/env python3
"""Core with probe sources, derived from spice/bandgap_core.spice."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Each op-amp line of the core, and the same op-amp with a source in series
# with its inverting input (offset), and at its output a series voltage source
# and a shunt current source for double injection. The resistor array gets
# current probes on R4's top, R2's top (e5) and the sink node y, so that the
# currents of R4 and R3 can be read.
PROBES = {
    "xres b3 b2 e5 y x r4 vss resistor_array": [
        "vr4 r4 r4_res dc 0",
        "ve5 e5 e5_res dc 0",
        "vy y_res y dc 0",
        "xres b3 b2 e5_res y_res x r4_res vss resistor_array",
    ],
    "xa1 b3 a2 pb pbias nbias vdd vss opamp_a1": [
        "vos1 a2 a2_in dc 0",
        "xa1 b3 a2_in pb_out pbias nbias vdd vss opamp_a1",
        "vinj1 pb pb_out dc 0 ac 0",
        "iinj1 0 pb dc 0 ac 0",
    ],
    "xa2 a1 x m1g pbias nbias vdd vss opamp_a2": [
        "vos2 x x_in dc 0",
        "xa2 a1 x_in m1g_out pbias nbias vdd vss opamp_a2",
        "vinj2 m1g m1g_out dc 0 ac 0",
        "iinj2 0 m1g dc 0 ac 0",
    ],
}


def derive(text):
    lines = text.splitlines()
    if "* jabtrim bandgap core" not in lines[0]:
        raise ValueError("the core netlist does not start with its title")
    out = ["* jabtrim core with probe sources, written by benches/core_probe.py"]
    found = set()
    for line in lines[1:]:
        if line.startswith(".subckt bandgap_core "):
            line = line.replace(".subckt bandgap_core ", ".subckt core_probe ", 1)
            found.add("subckt")
        if line.strip() in PROBES:
            out.extend(PROBES[line.strip()])
            found.add(line.strip())
            continue
        out.append(line)
    missing = ({"subckt"} | set(PROBES)) - found
    if missing:
        raise ValueError(f"core lines not found: {sorted(missing)}")
    return "\n".join(out) + "\n"


def main(target):
    text = (ROOT / "spice" / "bandgap_core.spice").read_text()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(derive(text))
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1])
