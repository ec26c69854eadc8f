#!/usr/bin/env python3
# Saturation probes of the core

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Devices that need not be saturated in the running core
EXCLUDED_CELLS = {
    "trim_ladder": "the PMOS are trim switches, in triode when on and off otherwise",
    "startup": "the running core holds the sense node near vdd, so the sense mirror and the discharge stack are in triode and the kick devices are off",
}
EXCLUDED = {
    "opamp_a1": {
        "XMYS2": "source side of a series stack that acts as one long sink, in triode",
        "XMYS3": "source side of a series stack that acts as one long sink, in triode",
        "XMYS4": "source side of a series stack that acts as one long sink, in triode",
        "XMYC2": "source side of a series stack that acts as one long sink, in triode",
        "XMYC3": "source side of a series stack that acts as one long sink, in triode",
        "XMYC4": "source side of a series stack that acts as one long sink, in triode",
        "XMPS2": "source side of a series stack that acts as one long sink, in triode",
        "XMPS3": "source side of a series stack that acts as one long sink, in triode",
        "XMPS4": "source side of a series stack that acts as one long sink, in triode",
        "XMNC1": "source side of a series stack that acts as one long source, in triode",
        "XMNC2": "source side of a series stack that acts as one long source, in triode",
        "XMNC3": "source side of a series stack that acts as one long source, in triode",
        "XMNS1": "source side of a series stack that acts as one long source, in triode",
        "XMNS2": "source side of a series stack that acts as one long source, in triode",
        "XMNS3": "source side of a series stack that acts as one long source, in triode",
    },
    "opamp_a2": {
        "XMTL1": "source side of a series stack that acts as one long source, in triode",
        "XMTL2": "source side of a series stack that acts as one long source, in triode",
        "XMTL3": "source side of a series stack that acts as one long source, in triode",
        "XMTR1": "source side of a series stack that acts as one long source, in triode",
        "XMTR2": "source side of a series stack that acts as one long source, in triode",
        "XMTR3": "source side of a series stack that acts as one long source, in triode",
    },
}

# Largest difference between a device's vds and its terminal voltages, in V
NODE_TOLERANCE = 1e-3


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Ports and MOS devices of one subcircuit, in netlist order."""
    ports = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if words[0].lower().startswith(".ends"):
            break
        if words[0][0] in "xX" and any(model in words for model in MOS):
            if len(words) < 6 or words[5] not in MOS:
                raise ValueError(f"{name} line {number}: MOS line not read: {line}")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{name} line {number}: MOS line without w and l: {line}")
            devices.append({
                "name": words[0],
                "nets": words[1:5],
                "model": words[5],
                "w": value(params["w"]) * value(params.get("m", "1")),
                "l": value(params["l"]),
            })
    if ports is None:
        raise ValueError(f"no subcircuit {name} found")
    return ports, devices


def instances(text, name):
    """Instance name, nets and cell of every subcircuit call in a subcircuit."""
    calls = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            calls.append((words[0], words[1:-1], words[-1]))
    if not calls:
        raise ValueError(f"no instances in subcircuit {name}")
    return calls


def fingers(device, extracted, used):
    """Extracted devices that make up one schematic device."""
    drain, gate, source, bulk = device["nets"]
    found = []
    for candidate in extracted:
        cdrain, cgate, csource, cbulk = candidate["nets"]
        if (candidate["model"] == device["model"] and cgate == gate and cbulk == bulk
                and {cdrain, csource} == {drain, source}
                and abs(candidate["l"] - device["l"]) < 1e-9):
            found.append(candidate)
    width = sum(candidate["w"] for candidate in found)
    if not found or abs(width - device["w"]) > 1e-9:
        raise ValueError(
            f"{device['name']} ({' '.join(device['nets'])}, w={device['w']:.3g}) has no"
            f" matching extracted devices, found {len(found)} with w={width:.3g}")
    for candidate in found:
        if candidate["name"] in used:
            raise ValueError(f"extracted {candidate['name']} matches two schematic devices")
        used.add(candidate["name"])
    return found


def node(net, cell_ports, call_nets, core_ports, top_nets, instance):
    """The simulator's name of a net inside a core instance."""
    if net in cell_ports:
        net = call_nets[cell_ports.index(net)]
        if net in core_ports:
            return top_nets[core_ports.index(net)]
        return f"xcore.{net}"
    return f"xcore.{instance}.{net}"


def voltage(name):
    return "0" if name == "0" else f"v({name})"


def probe_lines(label, path, nodes=None):
    lines = [
        "let sat_vds = -1",
        "let sat_vdss = -1",
        f"let sat_vds = @{path}[vds]",
        f"let sat_vdss = @{path}[vdss]",
        "if sat_vds < 0",
        f"  echo \"sat_margin: {label} not found as {path}\"",
        "  let sat_missing = sat_missing + 1",
        "end",
        "if sat_vdss < 0",
        f"  echo \"sat_margin: {label} has no vdss at {path}\"",
        "  let sat_missing = sat_missing + 1",
        "end",
    ]
    if nodes:
        drain, source = (voltage(name) for name in nodes)
        lines += [
            f"if abs(sat_vds - abs({drain} - {source})) > {NODE_TOLERANCE:g}",
            f"  echo \"sat_margin: {label} is not on its nets at {path}\"",
            "  let sat_missing = sat_missing + 1",
            "end",
        ]
    lines += [
        "if sat_vds - sat_vdss < sat_dev",
        "  let sat_dev = sat_vds - sat_vdss",
        "  let sat_dev_vds = sat_vds",
        "  let sat_dev_vdss = sat_vdss",
        "end",
    ]
    return lines


def derive(core, netlists, extracted, top_nets):
    """Control lines that print each saturated device's margin and keep the smallest."""
    core_ports = subcircuit(core, "bandgap_core")[0]
    if len(top_nets) != len(core_ports):
        raise ValueError(f"the bench connects {len(top_nets)} core pins, the core has {len(core_ports)}")
    out = [
        "* jabtrim saturation probes, written by benches/sat_probe.py",
        "let sat_min = 1e3",
        "let sat_missing = 0",
        "set sat_device = none",
    ]
    count = 0
    for instance, call_nets, cell in instances(core, "bandgap_core"):
        if cell in EXCLUDED_CELLS:
            out.append(f"* {instance} ({cell}) left out: {EXCLUDED_CELLS[cell]}")
            continue
        if cell not in netlists:
            raise ValueError(f"no schematic netlist of {cell}")
        ports, devices = subcircuit(netlists[cell], cell)
        excluded = EXCLUDED.get(cell, {})
        stale = set(excluded) - {device["name"] for device in devices}
        if stale:
            raise ValueError(f"{cell}: excluded devices not in the schematic: {sorted(stale)}")
        if not devices:
            continue
        if cell in extracted:
            layout_ports, layout_devices = subcircuit(extracted[cell], cell)
            if layout_ports != ports:
                raise ValueError(f"{cell}: extracted pins {layout_ports} differ from {ports}")
            used = set()
        for device in devices:
            label = f"{instance}.{device['name'][1:]}"
            if device["name"] in excluded:
                out.append(f"* {label} left out: {excluded[device['name']]}")
                continue
            out += ["", f"* {label}", "let sat_dev = 1e3"]
            if cell in extracted:
                for finger in fingers(device, layout_devices, used):
                    drain, _, source, _ = finger["nets"]
                    nodes = [node(net, ports, call_nets, core_ports, top_nets, instance)
                             for net in (drain, source)]
                    path = f"n.xcore.{instance}.{finger['name']}.n{finger['model']}".lower()
                    out += probe_lines(label, path, nodes)
            else:
                path = f"n.xcore.{instance}.{device['name']}.n{device['model']}".lower()
                out += probe_lines(label, path)
            out += [
                "let sat_dev_mv = 1000 * sat_dev",
                f"echo \"sat_margin {label}: vds $&sat_dev_vds V, vdsat $&sat_dev_vdss V,"
                " margin $&sat_dev_mv mV\"",
                "if sat_dev < sat_min",
                "  let sat_min = sat_dev",
                f"  set sat_device = {label}",
                "end",
            ]
            count += 1
    if count == 0:
        raise ValueError("no saturated device found in the core")
    return "\n".join(out) + "\n", count


def extracted_cells(config):
    """Cells that the benches simulate from their extracted layouts."""
    cells = tomllib.loads(config.read_text()).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def top_connection(bench):
    for line in bench.read_text().splitlines():
        words = line.split()
        if words and words[0] == "xcore" and words[-1] == "bandgap_core":
            return words[1:-1]
    raise ValueError(f"no xcore line in {bench}")


def main(target):
    core = (ROOT / "spice" / "bandgap_core.spice").read_text()
    cells = {cell for _, _, cell in instances(core, "bandgap_core")}
    netlists = {cell: (ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in cells}
    extracted = {}
    for cell in extracted_cells(ROOT / "signoff" / "jabtrim.toml"):
        if cell in cells and any(model in netlists[cell] for model in MOS):
            extracted[cell] = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    text, count = derive(core, netlists, extracted, top_connection(ROOT / "benches" / "op.sp"))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"wrote {target}: {count} saturated devices")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: sat_probe.py OUT.spice")
    main(sys.argv[1])
