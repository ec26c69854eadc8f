"""Model bench of jabtrim."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, trim, trim_bench
from .ngspice import read_figures, run_deck

# Block sweeps in 5 C steps; the model is taken to 1 C by spline
BLOCK_TEMPS = np.arange(-40.0, 86.0, 5.0)
CODES = 2 ** model.TRIM_BITS
DRAWS = 500
DRAW_SEED = 1
TC_LIMIT_PPM = 40
TC_STRETCH_PPM = 25

# Block runs are short, so they solve to a tighter tolerance than the core
BLOCK_OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"

# Port voltages of the resistor block, near the core's at the typical corner.
# The arrays' resistances move by 2 ppm when every port is 0.3 V higher, so
# the corners need no voltages of their own.
RESISTOR_PORTS = {"b3": 1.41, "b2": 1.30, "e5": 0.60, "y": 0.49, "x": 0.71, "vref": 1.25}

# Stimuli of the mirror block: MR's drain and the first guess of PB, below vdd
MR_DRAIN_V = 1.25
PB_GUESS_BELOW_VDD_V = 1.2

# Roles of the bipolar array's devices by their collector, base and emitter
BIPOLAR_TERMINALS = {
    "q1": ("a2", "a2", "a1"),
    "q2": ("a1", "a1", "vss"),
    "q3": ("b2", "b2", "b1"),
    "q4": ("b1", "b1", "vss"),
    "q5": ("a2", "b2", "e5"),
}

# Resistors of the array by the ports at their ends
RESISTOR_ENDS = {
    "r1": ("b2", "b3"),
    "r2": ("e5", "y"),
    "r3": ("x", "y"),
    "r4_fixed": ("r4", "x"),
    "r5": ("vss", "x"),
}

# Mirror legs and how each ratio depends on them: m_A = MA / 2 MB, and
# m_Y = (MN / MB) (MY / 2 NY), MY taking NY's gate through its filter
MIRROR_LEGS = ("XMA", "XMB", "XMN", "XNY", "XMY")
MIRROR_RATIOS = {
    "mirror_a": {"XMA": 1, "XMB": -1},
    "mirror_y": {"XMN": 1, "XMB": -1, "XMY": 1, "XNY": -1},
}

# A 10 Tohm resistor across each op-amp device carries a known thermal noise
# current, so its share of the offset's noise at 1 mHz gives the device's
# transfer to the offset, every device from one analysis
SENSE_OHM = 1e13
SENSE_HZ = 1e-3
BOLTZMANN_J_PER_K = 1.380649e-23

# Output noise of the core
NOISE_START_HZ = 10
NOISE_STOP_HZ = 100e3
NOISE_SPOTS_HZ = (1e3, 10e3)

# Limits of the block operating points, as for the core
LOOP_LIMIT_V = 2e-3
PB_HOLD_LIMIT_V = 5e-3

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(text):
    """Ports and instance lines of every subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name:
            found[name][1].append(words)
    return found


def instance(words):
    """Name, nets, cell and parameters of an X line."""
    first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
    parameters = {}
    for word in words[first_parameter:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return words[0], words[1:first_parameter - 1], words[first_parameter - 1].lower(), parameters


def cell(netlist, name):
    cells = subcircuits(netlist)
    if name not in cells:
        raise ValueError(f"no subcircuit {name} in the bench netlist")
    return cells[name]


def bipolar_units(netlist):
    """Unit count of Q1 to Q5; shorted dummies are left out."""
    ports, lines = cell(netlist, "bipolar_array")
    counts = {name: 0 for name in BIPOLAR_TERMINALS}
    roles = {terminals: name for name, terminals in BIPOLAR_TERMINALS.items()}
    for words in lines:
        name, nets, kind, parameters = instance(words)
        if kind != "npn13g2":
            continue
        if spice_number(parameters.get("nx", "1")) != 1:
            raise ValueError(f"bipolar_array {name} is not one unit (Nx = {parameters['nx']})")
        terminals = tuple(nets[:3])
        if len(set(terminals)) == 1:
            continue
        if terminals not in roles:
            raise ValueError(f"bipolar_array {name} on {' '.join(terminals)} has no role in the core")
        counts[roles[terminals]] += 1
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise ValueError(f"bipolar_array has no units of {', '.join(missing)}")
    return counts


def rppd_units(lines):
    """Ends, width and length in um of every rppd line."""
    units = []
    for words in lines:
        name, nets, kind, parameters = instance(words)
        if kind == "rppd":
            units.append((nets[0], nets[1], spice_number(parameters["w"]) * 1e6, spice_number(parameters["l"]) * 1e6))
    return units


def resistor_networks(units, terminals):
    """Each resistor between two terminals as its units and their sensitivities.

    Units that share an inner node form one resistor, and units between the
    same two terminals are joined in parallel. For each resistor the result
    holds the units and the relative change of its resistance per relative
    change of each unit, (i_j / I)^2 r_j / R.
    """
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for a, b, _, _ in units:
        inner = [node for node in (a, b) if node not in terminals]
        for node in inner:
            root(node)
        if len(inner) == 2:
            parent[root(inner[0])] = root(inner[1])

    groups = {}
    for unit in units:
        a, b = unit[:2]
        inner = [node for node in (a, b) if node not in terminals]
        key = root(inner[0]) if inner else frozenset((a, b))
        groups.setdefault(key, []).append(unit)
    by_ends = {}
    for group in groups.values():
        ends = frozenset(node for unit in group for node in unit[:2] if node in terminals)
        by_ends.setdefault(ends, []).extend(group)

    networks = {}
    for ends, group in by_ends.items():
        if len(ends) != 2:
            continue
        high, low = sorted(ends)
        inner = sorted({node for unit in group for node in unit[:2]} - ends)
        index = {node: i for i, node in enumerate(inner)}
        conductance = np.array([w / l for _, _, w, l in group])
        matrix = np.zeros((len(inner), len(inner)))
        drive = np.zeros(len(inner))
        for (a, b, _, _), g in zip(group, conductance):
            for node, other in ((a, b), (b, a)):
                if node in index:
                    matrix[index[node], index[node]] += g
                    if other in index:
                        matrix[index[node], index[other]] -= g
                    elif other == high:
                        drive[index[node]] += g
        voltage = np.linalg.solve(matrix, drive) if inner else np.zeros(0)

        def node_voltage(node):
            return 1.0 if node == high else 0.0 if node == low else voltage[index[node]]

        currents = np.array([(node_voltage(a) - node_voltage(b)) * g for (a, b, _, _), g in zip(group, conductance)])
        total = sum(current for (a, _, _, _), current in zip(group, currents) if a == high) \
            - sum(current for (_, b, _, _), current in zip(group, currents) if b == high)
        share = currents / total
        networks[ends] = (group, share ** 2 / conductance * total)
    return networks


def resistor_spread(group, sensitivity, unit_error):
    """Mean and sigma of a resistor's relative error from its units' own."""
    means, sigmas = zip(*(unit_error(w, l) for _, _, w, l in group))
    return float(np.dot(sensitivity, means)), float(np.sqrt(np.dot(sensitivity ** 2, np.square(sigmas))))


def array_spreads(netlist, unit_error):
    ports, lines = cell(netlist, "resistor_array")
    networks = resistor_networks(rppd_units(lines), set(ports))
    spreads = {}
    for name, ends in RESISTOR_ENDS.items():
        key = frozenset(ends)
        if key not in networks:
            raise ValueError(f"resistor_array has no resistor from {ends[0]} to {ends[1]}")
        spreads[name] = resistor_spread(*networks[key], unit_error)
    return spreads


def ladder_spreads(netlist, unit_error):
    """Mean and sigma of each trim bit's segment, found by the switch across it."""
    ports, lines = cell(netlist, "trim_ladder")
    switches = []
    terminals = set(ports)
    for words in lines:
        name, nets, kind, _ = instance(words)
        if kind.startswith("sg13_hv_"):
            switches.append((name, nets))
            terminals.update(nets[:3])
    networks = resistor_networks(rppd_units(lines), terminals)
    bits = np.full((model.TRIM_BITS, 2), np.nan)
    for name, (drain, gate, source, _) in switches:
        drive = [next(iter(ends - {gate})) for ends in networks if gate in ends]
        if len(drive) != 1 or not re.fullmatch(r"t[0-9]", drive[0]):
            raise ValueError(f"trim_ladder {name}: gate {gate} is not fed from one trim pin")
        segment = frozenset((drain, source))
        if segment not in networks:
            raise ValueError(f"trim_ladder {name}: no segment from {drain} to {source}")
        bits[int(drive[0][1:])] = resistor_spread(*networks[segment], unit_error)
    if np.isnan(bits).any():
        raise ValueError("trim_ladder: not every bit has a segment")
    return bits


def mos_devices(netlist, cell_name, instance_name, top_nets):
    """Each MOS of a cell: simulator path, top-level drain and source, model, w, l and m."""
    ports, lines = cell(netlist, cell_name)
    if len(ports) != len(top_nets):
        raise ValueError(f"{cell_name} has {len(ports)} ports, the bench connects {len(top_nets)}")
    net_of = dict(zip(ports, top_nets))
    devices = []
    for words in lines:
        name, nets, kind, parameters = instance(words)
        if kind not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        drain, _, source, _ = (net_of.get(net, f"{instance_name}.{net}") for net in nets)
        devices.append({
            "name": name,
            "path": f"n.{instance_name}.{name}.n{kind}".lower(),
            "drain": drain.lower(),
            "source": source.lower(),
            "model": kind,
            "w": spice_number(parameters["w"]),
            "l": spice_number(parameters["l"]),
            "m": spice_number(parameters.get("m", "1")),
        })
    return devices


def kit_folder():
    """Folder of the kit's ngspice models, from the corner header's libraries."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    for line in header.splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)/cornerMOShv\.lib\s", line, re.IGNORECASE)
        if match:
            return Path(match.group(1).strip("\"'"))
    raise ValueError("the corner header names no cornerMOShv.lib")


def gaussian(text, name):
    """Mean and sigma of an agauss or gauss parameter of the kit, drawn with sigma 1."""
    match = re.search(rf"{name}\s*=\s*'(a?gauss)\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*,\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'", text)
    if not match:
        raise ValueError(f"kit mismatch parameter {name} not found in the form agauss(nom, var, (mm_ok ...))")
    kind, nominal, variation = match.group(1), float(match.group(2)), float(match.group(3))
    return nominal, variation if kind == "agauss" else nominal * variation


def kit_parameter(text, name):
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise ValueError(f"kit parameter {name} not found")
    return float(match.group(1))


def subckt_text(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"kit subcircuit {name} not found")
    return match.group(0)


def kit_mismatch(folder):
    """The kit's mismatch parameters of npn13G2, rppd and the hv MOS, read from its files."""
    def read(name):
        # The kit's files are not all UTF-8
        return (folder / name).read_text(encoding="latin-1")

    hbt = subckt_text(read("sg13g2_hbt_mod_mismatch.lib"), "npn13G2")
    resistors = read("resistors_mod_mismatch.lib")
    rppd = subckt_text(resistors, "rppd")
    rppd_model = re.search(r"^\.model\s+res_rppd\s.*?(?=^\s*$|^\.|\Z)", resistors[resistors.index(rppd):],
                           re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not rppd_model:
        raise ValueError("kit model res_rppd not found")
    mos = read("sg13g2_moshv_mismatch.lib")
    mos_model = read("sg13g2_moshv_mod_mismatch.lib")
    kit = {"hbt_area": gaussian(hbt, "qarea")}
    for part in ("rsh", "w", "l"):
        kit[f"rppd_n_{part}"] = gaussian(rppd, f"nsmm_{part}")
        kit[f"rppd_smm_{part}"] = kit_parameter(rppd_model.group(0), f"smm_{part}")
    for kind in ("nmos", "pmos"):
        for part in ("delvto", "factuo"):
            form = f"sg13g2_hv_{kind}_{part}_mm/sqrt(m*l*w*1e12)"
            if form not in mos_model.replace(" ", ""):
                raise ValueError(f"kit draws {part} of sg13_hv_{kind} not as {form}")
        for part in ("delvto", "factuo", "dw", "dl"):
            kit[f"{kind}_{part}"] = kit_parameter(mos, f"sg13g2_hv_{kind}_{part}_mm")
    return kit


def rppd_unit_error(kit):
    """Mean and sigma of one rppd unit's relative error, after the r3_cmc mismatch terms."""
    def unit_error(w_um, l_um):
        terms = np.array([
            0.01 * kit["rppd_smm_rsh"] / math.sqrt(w_um * l_um),
            kit["rppd_smm_l"] / math.sqrt(w_um) / l_um,
            -kit["rppd_smm_w"] / math.sqrt(l_um) / w_um,
        ])
        means = np.array([kit[f"rppd_n_{part}"][0] for part in ("rsh", "l", "w")])
        sigmas = np.array([kit[f"rppd_n_{part}"][1] for part in ("rsh", "l", "w")])
        return float(np.dot(terms, means)), float(np.sqrt(np.dot(terms ** 2, sigmas ** 2)))
    return unit_error


def mos_sigmas(kit, device):
    """Threshold sigma in V and current-factor sigma of one MOS instance."""
    kind = device["model"].rsplit("_", 1)[1]
    area_um2 = device["m"] * device["w"] * device["l"] * 1e12
    vt = kit[f"{kind}_delvto"] / math.sqrt(area_um2)
    beta = math.sqrt((kit[f"{kind}_factuo"] ** 2) / area_um2
                     + (kit[f"{kind}_dw"] / device["w"]) ** 2 + (kit[f"{kind}_dl"] / device["l"]) ** 2)
    return vt, beta


def folder_and_header():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise RuntimeError(f"{variable} does not name a file: {path!r}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return folder, "\n".join(lines)


def read_table(path, names, rows=None):
    """Columns of a wrdata file written with one scale and vector names."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != len(names) + 1:
        raise ValueError(f"{path}: header {lines[0] if lines else 'missing'}, {len(names)} vectors expected")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable line") from error
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or (rows is not None and len(table) != rows):
        raise ValueError(f"{path}: {rows} rows of {len(names) + 1} columns expected")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values not finite")
    return table[:, 0], {name: table[:, i + 1] for i, name in enumerate(names)}


def check_temperatures(path, temps):
    if not np.allclose(temps, BLOCK_TEMPS, atol=1e-6):
        raise ValueError(f"{path}: the sweep does not run from -40 to 85 C in 5 C steps")


def polynomial(temps, values, degree, tolerance, what):
    """Horner form in (temper - 27) of a fit to block readings, for a B source."""
    offsets = temps - model.TRIM_TEMP_C
    coefficients = np.polyfit(offsets, values, degree)
    residual = np.max(np.abs(np.polyval(coefficients, offsets) - values))
    if residual > tolerance:
        raise ValueError(f"{what}: polynomial fit off by {residual:.3g}")
    expression = f"{coefficients[0]:.12g}"
    for coefficient in coefficients[1:]:
        expression = f"({expression})*(temper-{model.TRIM_TEMP_C})+({coefficient:.12g})"
    return expression


def trim_pins(code):
    return "\n".join(f"vt{bit} t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(model.TRIM_BITS))


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        return float(text)
    except ValueError as error:
        raise RuntimeError(f"SIGNOFF_VDD is not a voltage: {text!r}") from error


def resistor_block(folder, header):
    """R1 to R5 and R4 with the ladder at every code, from -40 to 85 C."""
    supply = corner_vdd()
    ports = "\n".join(f"v{name} {name} 0 {volts}" for name, volts in RESISTOR_PORTS.items())
    sweeps = []
    for code in range(CODES):
        sweeps.append("\n".join(
            [f"alter vt{bit} dc={supply * ((code >> bit) & 1):g}" for bit in range(model.TRIM_BITS)]
            + [
                "dc temp -40 85 5",
                "let i_r4 = -i(vvref)",
                "let i_r2 = -i(ve5)",
                "let i_r3 = i(vy) - i_r2",
                "let r1 = (v(b3) - v(b2)) / -i(vb3)",
                "let r2 = (v(e5) - v(y)) / i_r2",
                "let r3 = (v(x) - v(y)) / i_r3",
                "let r4_fixed = (v(r4) - v(x)) / i_r4",
                "let r4 = (v(vref) - v(x)) / i_r4",
                "let r5 = v(x) / (i_r4 - i_r3 - i(vx))",
                f"wrdata resistors_{code}.txt r1 r2 r3 r4_fixed r4 r5",
            ]))
    deck = f"""model block: resistor array and trim ladder
{header}
{BLOCK_OPTIONS}
vdd vdd 0 {{vdd}}
{ports}
{trim_pins(0)}
xres b3 b2 e5 y x r4 0 resistor_array
xtrim vref r4 t0 t1 t2 t3 t4 vdd 0 trim_ladder
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
"""
    names = ["r1", "r2", "r3", "r4_fixed", "r4", "r5"]
    for code in range(CODES):
        (folder / f"resistors_{code}.txt").unlink(missing_ok=True)
    run_deck(deck, folder, "block_resistors")
    resistors, ladder = None, np.zeros((CODES, len(BLOCK_TEMPS)))
    for code in range(CODES):
        path = folder / f"resistors_{code}.txt"
        temps, table = read_table(path, names, len(BLOCK_TEMPS))
        check_temperatures(path, temps)
        for name, values in table.items():
            if not np.all(values > 0):
                raise ValueError(f"{path}: {name} is not positive at every temperature")
        if resistors is None:
            resistors = {name: table[name] for name in model.RESISTORS}
        elif any(not np.allclose(table[name], resistors[name], rtol=1e-6) for name in model.RESISTORS):
            raise ValueError(f"{path}: the array's resistors moved with the trim code")
        ladder[code] = table["r4"] - table["r4_fixed"]
    return resistors, ladder


def bipolar_block(folder, header, r1):
    """VBE of Q1 to Q5 from -40 to 85 C, fed as the core feeds them, and each slope per e-fold of current.

    MB's current is two delta-VBE over R1 of the resistor block, stack A
    gets twice that from MA and Q5's emitter gives it up to R2. A second
    sweep with every feed 10 % higher gives the slopes.
    """
    r1_expression = polynomial(BLOCK_TEMPS, r1, 3, 1e-6 * float(np.min(r1)), "R1 over temperature")
    names = ["unit", "a2", "a1", "b2", "b1", "e5"]
    control = []
    for run, feed in ((1, 1.0), (2, 1.1)):
        control += [f"alterparam feed={feed}", "reset", "dc temp -40 85 5",
                    f"wrdata bipolar_{run}.txt " + " ".join(f"v({name})" for name in names)]
    deck = f"""model block: bipolar array at the core's currents
{header}
{BLOCK_OPTIONS}
.param feed=1
vdd vdd 0 {{vdd}}
bunit unit 0 v = feed * max(v(a2) - v(b2), 1m) / ({r1_expression})
bib vdd b2 i = v(unit)
bia vdd a2 i = 2 * v(unit)
bi5 e5 0 i = v(unit)
xbip a2 a1 b2 b1 e5 0 bipolar_array
.nodeset v(a2)=1.4 v(a1)=0.7 v(b2)=1.3 v(b1)=0.65 v(e5)=0.6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc
.end
"""
    for run in (1, 2):
        (folder / f"bipolar_{run}.txt").unlink(missing_ok=True)
    run_deck(deck, folder, "block_bipolar")
    runs = []
    for run in (1, 2):
        path = folder / f"bipolar_{run}.txt"
        temps, table = read_table(path, [f"v({name})" for name in names], len(BLOCK_TEMPS))
        check_temperatures(path, temps)
        table = {name: table[f"v({name})"] for name in names}
        expected = 2 * model.thermal_voltage(BLOCK_TEMPS) * math.log(8)
        ratio = (table["a2"] - table["b2"]) / expected
        if not np.all(np.abs(ratio - 1) < trim_bench.R1_TOLERANCE) or not np.all(table["unit"] > 0):
            raise RuntimeError(f"{path}: the stacks do not hold two delta-VBE at every temperature")
        runs.append({
            "current": table["unit"],
            "q1": table["a2"] - table["a1"],
            "q2": table["a1"],
            "q3": table["b2"] - table["b1"],
            "q4": table["b1"],
            "q5": table["b2"] - table["e5"],
            "e5": table["e5"],
        })
    low, high = runs
    growth = np.log(high["current"] / low["current"])
    if not np.all(growth > 0.05):
        raise RuntimeError("the second bipolar sweep did not raise the currents by the feed")
    vbe = {name: low[name] for name in model.BIPOLARS}
    slope = {name: (high[name] - low[name]) / growth for name in model.BIPOLARS}
    return vbe, slope, low["current"], low["e5"]


def amplifier_block(folder, header, netlist, targets):
    """Mirror ratios, A1's and A2's offsets and gains, and the devices behind their spreads.

    The bias mirror's PB is driven so that MB gives the unit current into b3,
    with MA's drain at a2 and MY's at y. A1 and A2 take pbias and nbias from
    this mirror. A1's output is held at PB through its feedback, which is
    taken from before the input's AC source so that the source drives the
    difference alone. A2 is a buffer at a1.
    """
    a1_nets = ["inp1", "inn1", "out1", "pbias", "nbias", "vdd", "0"]
    a2_nets = ["inp2", "inn2", "inn2", "pbias", "nbias", "vdd", "0"]
    mirror_nets = ["pb", "pc", "a2", "b3", "y", "vref", "vref", "pbias", "nbias", "vdd", "0"]
    amplifiers = {
        "a1": [d for d in mos_devices(netlist, "opamp_a1", "xa1", a1_nets) if d["drain"] != d["source"]],
        "a2": [d for d in mos_devices(netlist, "opamp_a2", "xa2", a2_nets) if d["drain"] != d["source"]],
    }
    mirror = {d["name"]: d for d in mos_devices(netlist, "bias_mirror", "xbias", mirror_nets)}
    missing = [leg for leg in MIRROR_LEGS if leg not in mirror]
    if missing:
        raise ValueError(f"bias_mirror lacks {', '.join(missing)}")
    legs = [mirror[leg] for leg in MIRROR_LEGS]

    senses = [f"rs{name}_{i} {d['drain']} {d['source']} {SENSE_OHM:g}"
              for name, devices in amplifiers.items() for i, d in enumerate(devices)]
    names = ["pb", "b3", "b3_target", "unit", "ma", "my", "offset_a1", "offset_a2", "out1_error"]
    sweep_lines = [
        "dc temp -40 85 5",
        "let ma = i(vma)",
        "let my = i(vmy)",
        "let offset_a1 = v(inn1) - v(inp1)",
        "let offset_a2 = v(inn2) - v(inp2)",
        "let out1_error = v(out1) - v(pb)",
        "let b3 = v(b3)",
        "let pb = v(pb)",
        "let b3_target = v(b3_target)",
        "let unit = v(unit)",
        "wrdata amplifiers.txt " + " ".join(names),
    ]
    probes = {name: f"v({name})" for name in ("b3", "b3_target", "pb", "out1", "inp1", "inn1", "inp2", "inn2", "unit")}
    probes.update(ma="i(vma)", my="i(vmy)")
    spot_lines = []
    for index, temp in enumerate(model.SPREAD_TEMPS):
        spot_lines += [f"option temp={temp:g}", "op"]
        for name, expression in probes.items():
            spot_lines += [f"let probe = {expression}", f'echo "spot{index}_{name} = $&probe"']
        for device in [*legs, *amplifiers["a1"], *amplifiers["a2"]]:
            tag = f"spot{index}_{device['path'].replace('.', '_')}"
            spot_lines += [f"let probe = abs(@{device['path']}[gm])", f'echo "{tag}_gm = $&probe"',
                           f"let probe = abs(@{device['path']}[ids])", f'echo "{tag}_ids = $&probe"']
        for name, output, source in (("a1", "inn1,inp1", "vin1"), ("a2", "inn2,inp2", "vin2")):
            spot_lines += [f"noise v({output}) {source} lin 1 {SENSE_HZ:g} {SENSE_HZ:g} 1"]
            for i in range(len(amplifiers[name])):
                spot_lines += [f'echo "spot{index}_{name}_sense_{i} = $&onoise_rs{name}_{i}"']
        if temp == model.TRIM_TEMP_C:
            spot_lines += [f"ac lin 1 {SENSE_HZ:g} {SENSE_HZ:g}",
                           "let gain_a1 = vm(out1) / vm(inp1, inn1)",
                           "let gain_a2 = vm(inn2) / vm(inp2, inn2)",
                           'echo "gain_a1 = $&gain_a1"', 'echo "gain_a2 = $&gain_a2"']
    deck = f"""model block: bias mirror, A1 and A2
{header}
{BLOCK_OPTIONS}
vdd vdd 0 {{vdd}}
xbias pb pc a2 b3 y vref vref pbias nbias vdd 0 bias_mirror
bunit unit 0 v = {targets['unit']}
ba2 a2s 0 v = {targets['a2']}
vma a2 a2s 0
bb3 b3 0 i = v(unit)
bb3t b3_target 0 v = {targets['a2']}
epb pb pb_guess b3 b3_target 1000
vpbg pb_guess 0 {{vdd - {PB_GUESS_BELOW_VDD_V}}}
by ys 0 v = {targets['y']}
vmy ys y 0
vvref vref 0 {MR_DRAIN_V}
xa1 inp1 inn1 out1 pbias nbias vdd 0 opamp_a1
vin1 inp1 inp1s dc 0 ac 1
bin1 inp1s 0 v = {targets['a2']}
bfb1 inn1 0 v = v(out1) - v(pb) + v(inp1s)
xa2 inp2 inn2 inn2 pbias nbias vdd 0 opamp_a2
vin2 inp2 inp2s dc 0 ac 1
bin2 inp2s 0 v = {targets['a1']}
{chr(10).join(senses)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(sweep_lines)}
{chr(10).join(spot_lines)}
.endc
.end
"""
    (folder / "amplifiers.txt").unlink(missing_ok=True)
    log = run_deck(deck, folder, "block_amplifiers")
    path = folder / "amplifiers.txt"
    temps, table = read_table(path, names, len(BLOCK_TEMPS))
    check_temperatures(path, temps)
    block_problem(table, path)

    spot_names = ["gain_a1", "gain_a2"]
    for index in range(len(model.SPREAD_TEMPS)):
        spot_names += [f"spot{index}_{name}" for name in probes]
        for device in [*legs, *amplifiers["a1"], *amplifiers["a2"]]:
            tag = f"spot{index}_{device['path'].replace('.', '_')}"
            spot_names += [f"{tag}_gm", f"{tag}_ids"]
        for name in amplifiers:
            spot_names += [f"spot{index}_{name}_sense_{i}" for i in range(len(amplifiers[name]))]
    spots = read_figures(log, spot_names)
    for index, temp in enumerate(model.SPREAD_TEMPS):
        value = {name: np.array([spots[f"spot{index}_{name}"]]) for name in probes}
        block_problem({
            **value,
            "offset_a1": value["inn1"] - value["inp1"], "offset_a2": value["inn2"] - value["inp2"],
            "out1_error": value["out1"] - value["pb"],
        }, f"the operating point at {temp:g} C")
    return table, spots, amplifiers, legs


def block_problem(table, where):
    """Refuse a block operating point where PB does not hold MB or an op-amp does not regulate."""
    problems = []
    if not np.all(np.abs(table["b3"] - table["b3_target"]) < PB_HOLD_LIMIT_V):
        problems.append("PB does not hold MB at the unit current")
    if not np.all(np.abs(table["offset_a1"]) < LOOP_LIMIT_V) or not np.all(np.abs(table["out1_error"]) < LOOP_LIMIT_V):
        problems.append("A1 does not regulate at PB")
    if not np.all(np.abs(table["offset_a2"]) < LOOP_LIMIT_V):
        problems.append("A2 does not regulate")
    if not (np.all(table["ma"] > 0) and np.all(table["my"] > 0) and np.all(table["unit"] > 0)):
        problems.append("a mirror leg carries no current")
    if problems:
        raise RuntimeError(f"mirror block not in its running state in {where}: {', '.join(problems)}")


def amplifier_spreads(spots, amplifiers, legs, kit, temps):
    """Device spreads of A1's and A2's offsets and of the mirror ratios."""
    spreads = {}
    for name, devices in amplifiers.items():
        vt_sigma, beta_sigma = np.array([mos_sigmas(kit, d) for d in devices]).T
        vt, beta = np.zeros((1, len(devices), 3)), np.zeros((1, len(devices), 3))
        for index, temp in enumerate(temps):
            noise = 4 * BOLTZMANN_J_PER_K * (temp + model.KELVIN) / SENSE_OHM
            for i, device in enumerate(devices):
                tag = f"spot{index}_{device['path'].replace('.', '_')}"
                transfer = spots[f"spot{index}_{name}_sense_{i}"] / math.sqrt(noise)
                vt[0, i, index] = transfer * spots[f"{tag}_gm"]
                beta[0, i, index] = transfer * spots[f"{tag}_ids"]
        spreads[name] = model.DeviceSpread(vt_sigma, beta_sigma, vt, beta)

    vt_sigma, beta_sigma = np.array([mos_sigmas(kit, d) for d in legs]).T
    vt, beta = np.zeros((2, len(legs), 3)), np.zeros((2, len(legs), 3))
    for figure, weights in enumerate(MIRROR_RATIOS.values()):
        for i, leg in enumerate(legs):
            sign = weights.get(leg["name"], 0)
            for index in range(len(temps)):
                tag = f"spot{index}_{leg['path'].replace('.', '_')}"
                gm_over_i = spots[f"{tag}_gm"] / spots[f"{tag}_ids"]
                vt[figure, i, index] = -sign * gm_over_i
                beta[figure, i, index] = sign
    spreads["mirror"] = model.DeviceSpread(vt_sigma, beta_sigma, vt, beta)
    return spreads


def core_reading(folder):
    """VREF and VBE of the core at 27 C and the middle code, checked for the running state."""
    def deck(start):
        control = f"""option temp={trim_bench.TRIM_TEMP_C}
{start}
op
let reading = v(vref)
let vbe_reading = v(a1)
echo "core_reading_v = $&reading"
echo "core_vbe_reading_v = $&vbe_reading"
{trim_bench.state_lines()}
"""
        return trim_bench.core_deck("model core reading at 27 C", trim.MIDDLE_CODE, control)

    figures = trim_bench.run_running(folder, "core_reading", deck, ["core_reading_v", "core_vbe_reading_v"])
    return figures["core_reading_v"], figures["core_vbe_reading_v"]


def rppd_paths(netlist):
    """Noise names of every rppd instance in the core."""
    core = subcircuits((trim_bench.ROOT / "spice" / "bandgap_core.spice").read_text())["bandgap_core"][1]
    cells = subcircuits(netlist)
    paths = []
    for words in core:
        if not words[0].lower().startswith("x"):
            continue
        name, _, kind = words[0], words[1:-1], words[-1]
        if kind not in cells:
            raise ValueError(f"core instance {name} of {kind} is not in the bench netlist")
        for inner in cells[kind][1]:
            if instance(inner)[2] == "rppd":
                paths.append(f"onoise_n.xcore.{name}.{inner[0]}.nr1".lower())
    if not paths:
        raise ValueError("the core has no rppd resistors")
    return paths


def core_noise(folder, netlist, temp_c):
    """Output noise density of the core from 10 Hz to 100 kHz, and the rppd resistors' share."""
    rppd = rppd_paths(netlist)
    power_lines = "\n".join(f"let rppd_power = rppd_power + {path}^2" for path in rppd)

    def deck(start):
        deck_text = trim_bench.core_deck("model core noise", trim.MIDDLE_CODE, f"""option temp={temp_c:g}
set wr_singlescale
set wr_vecnames
{start}
op
{trim_bench.state_lines()}
noise v(vref) vdd dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1
setplot noise1
let rppd_power = 0 * frequency
{power_lines}
wrdata noise_spectrum.txt onoise_spectrum rppd_power
setplot noise2
echo "noise_total_v = $&onoise_total"
""")
        if "\nvdd vdd 0 {vdd}\n" not in deck_text:
            raise ValueError("the core deck has no supply line to drive for .noise")
        return deck_text.replace("\nvdd vdd 0 {vdd}\n", "\nvdd vdd 0 dc {vdd} ac 1\n", 1)

    (folder / "noise_spectrum.txt").unlink(missing_ok=True)
    figures = trim_bench.run_running(folder, "core_noise", deck, ["noise_total_v"], temp_c=temp_c)
    frequency, table = read_table(folder / "noise_spectrum.txt", ["onoise_spectrum", "rppd_power"])
    if not np.all(table["onoise_spectrum"] > 0):
        raise ValueError("noise_spectrum.txt: the output noise density is not positive")
    return frequency, table["onoise_spectrum"], table["rppd_power"], figures["noise_total_v"]


def corner_temp():
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    try:
        return float(text)
    except ValueError as error:
        raise RuntimeError(f"SIGNOFF_TEMP is not a temperature: {text!r}") from error


def main():
    folder, header = folder_and_header()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temp_c = corner_temp()

    # Read the kit's mismatch parameters
    print("reading the kit's mismatch parameters", flush=True)
    kit = kit_mismatch(kit_folder())
    unit_error = rppd_unit_error(kit)

    # Run the blocks, each feeding the next its conditions
    print("running the resistor array and the trim ladder from -40 to 85 C", flush=True)
    resistors, ladder = resistor_block(folder, header)

    print("running the bipolar array at the core's currents", flush=True)
    vbe, slope, unit_current, e5 = bipolar_block(folder, header, resistors["r1"])

    print("running the bias mirror, A1 and A2", flush=True)
    targets = {
        "unit": polynomial(BLOCK_TEMPS, unit_current, 4, 1e-4 * float(np.min(unit_current)), "unit current"),
        "a2": polynomial(BLOCK_TEMPS, vbe["q1"] + vbe["q2"], 4, 1e-4, "a2"),
        "a1": polynomial(BLOCK_TEMPS, vbe["q2"], 4, 1e-4, "a1"),
        "y": polynomial(BLOCK_TEMPS, e5 - unit_current * resistors["r2"], 4, 1e-4, "y"),
    }
    table, spots, amplifiers, legs = amplifier_block(folder, header, netlist, targets)
    blocks = model.Blocks(
        temps_c=BLOCK_TEMPS, resistors=resistors, ladder=ladder, vbe=vbe, vbe_slope=slope,
        unit_current=unit_current, mirror_a=table["ma"] / (2 * table["unit"]),
        mirror_y=table["my"] / (2 * table["unit"]), offset_a1=table["offset_a1"], offset_a2=table["offset_a2"],
    )
    blocks.check()

    # Gather the spreads the parts are drawn from
    units = bipolar_units(netlist)
    area_mean, area_sigma = kit["hbt_area"]
    device_spreads = amplifier_spreads(spots, amplifiers, legs, kit, model.SPREAD_TEMPS)
    spreads = model.Spreads(
        area={name: (area_mean, area_sigma / math.sqrt(count)) for name, count in units.items()},
        resistors=array_spreads(netlist, unit_error),
        ladder_bits=ladder_spreads(netlist, unit_error),
        offset_a1=device_spreads["a1"], offset_a2=device_spreads["a2"], mirror=device_spreads["mirror"],
    )
    print_blocks(blocks, spots, spreads, units)

    # Trim the core itself and compare it with the model at its code
    print("reading the core at 27 C and the middle code", flush=True)
    reading, vbe_reading = core_reading(folder)
    code = trim.pick_code(reading, v_star=trim.part_v_star(vbe_reading))
    print(f"reading_v = {reading:.6f}")
    print(f"vbe_reading_v = {vbe_reading:.6f}")
    print(f"code = {code}")

    print(f"sweeping the core from -40 to 85 C at code {code}", flush=True)
    temps, volts = trim_bench.sweep(folder, code)
    compare_core(blocks, code, reading, vbe_reading, np.array(temps), np.array(volts))

    # Trim the drawn parts on the model
    print(f"trimming {DRAWS} model parts drawn with seed {DRAW_SEED}", flush=True)
    trim_yield(blocks, spreads, folder)

    # Estimate the output noise
    print(f"running .noise of the core at {temp_c:g} C", flush=True)
    noise_figures(folder, netlist, temp_c)
    return 0


def print_blocks(blocks, spots, spreads, units):
    at = blocks.at([model.TRIM_TEMP_C])
    r = {name: float(values[0]) for name, values in at.resistors.items()}
    r4 = r["r4_fixed"] + float(at.ladder[trim.MIDDLE_CODE][0])
    cool, warm = blocks.at([model.TRIM_TEMP_C - 5, model.TRIM_TEMP_C + 5]).resistors["r1"]
    tc1 = (warm - cool) / 10 / r["r1"]
    q2 = spreads.area["q2"][1] * float(at.vbe_slope["q2"][0])
    print("block figures at 27 C, middle code:")
    print(f"r1_kohm = {r['r1'] / 1e3:.4f}")
    print(f"r1_tc_ppm = {tc1 * 1e6:.2f}")
    print(f"r2_r1 = {r['r2'] / r['r1']:.5f}")
    print(f"k_ratio = {r4 / r['r3']:.5f}")
    print(f"r4_r5 = {r4 / r['r5']:.5f}")
    print(f"vbe_q2_mv = {float(at.vbe['q2'][0]) * 1e3:.3f}")
    print(f"unit_current_ua = {float(at.unit_current[0]) * 1e6:.4f}")
    print(f"mirror_a = {float(at.mirror_a[0]):.5f}")
    print(f"mirror_y = {float(at.mirror_y[0]):.5f}")
    print(f"offset_a1_uv = {float(at.offset_a1[0]) * 1e6:.3f}")
    print(f"offset_a2_uv = {float(at.offset_a2[0]) * 1e6:.3f}")
    print(f"gain_a1_db = {20 * math.log10(spots['gain_a1']):.1f}")
    print(f"gain_a2_db = {20 * math.log10(spots['gain_a2']):.1f}")
    middle = model.SPREAD_TEMPS.index(float(model.TRIM_TEMP_C))
    print(f"offset_a1_sigma_mv = {spreads.offset_a1.sigma()[0, middle] * 1e3:.4f}")
    print(f"offset_a2_sigma_mv = {spreads.offset_a2.sigma()[0, middle] * 1e3:.4f}")
    mirror_sigma = spreads.mirror.sigma()[:, middle]
    print(f"mirror_a_sigma_pct = {mirror_sigma[0] * 100:.4f}")
    print(f"mirror_y_sigma_pct = {mirror_sigma[1] * 100:.4f}")
    print(f"vbe_q2_sigma_mv = {q2 * 1e3:.4f}")
    for name in model.RESISTORS:
        print(f"{name}_sigma_pct = {spreads.resistors[name][1] * 100:.4f}")
    print("bipolar units: " + ", ".join(f"{name} {count}" for name, count in units.items()))


def compare_core(blocks, code, reading, vbe_reading, temps, volts):
    """Largest difference between the model's VREF and the core's, over the sweep and at the reading."""
    state = model.solve_core(model.core_parameters(blocks.at([model.TRIM_TEMP_C]), trim.MIDDLE_CODE))
    model_reading, model_vbe = float(state.vref[0]), float(state.a1[0])
    model_code = trim.pick_code(model_reading, v_star=trim.part_v_star(model_vbe))
    sweep = model.sweep_vref(blocks, code, temps)
    sweep_error = float(np.max(np.abs(sweep - volts)))
    reading_error = abs(model_reading - reading)
    at = blocks.at([model.TRIM_TEMP_C])
    gains = model.vref_gains(model.core_parameters(at, code))
    k_ratio = float((at.resistors["r4_fixed"][0] + at.ladder[code][0]) / at.resistors["r3"][0])
    print(f"model_reading_v = {model_reading:.6f}")
    print(f"model_vbe_reading_v = {model_vbe:.6f}")
    print(f"model_code = {model_code}")
    print(f"vref_gain_a1 = {float(gains[0][0]):.4f}")
    print(f"vref_gain_a2 = {float(gains[1][0]):.4f}")
    print(f"vref_gain_ratio_a1 = {abs(float(gains[0][0])) / (k_ratio + 1):.4f}")
    print(f"vref_gain_ratio_a2 = {abs(float(gains[1][0])) / (k_ratio + 1):.4f}")
    worst = int(np.argmax(np.abs(sweep - volts)))
    print(f"largest sweep difference at {temps[worst]:g} C: model {sweep[worst]:.6f} V, core {volts[worst]:.6f} V")
    trim_index = int(np.argmin(np.abs(temps - model.TRIM_TEMP_C)))
    print(f"core_tc_ppm = {model.box_tc_ppm(temps, volts, volts[trim_index])[0]:.3f}")
    print(f"model_tc_ppm = {model.box_tc_ppm(temps, sweep, sweep[trim_index])[0]:.3f}")
    print(f"vref_err_sweep_mv = {sweep_error * 1e3:.4f}")
    print(f"vref_err_reading_mv = {reading_error * 1e3:.4f}")
    print(f"vref_err_mv = {max(sweep_error, reading_error) * 1e3:.4f}")


def trim_yield(blocks, spreads, folder):
    mismatch = model.draw_mismatch(spreads, DRAWS, DRAW_SEED)
    readings, _, codes, _, tc = model.trim_parts(blocks, trim_bench.SWEEP_TEMPS, mismatch)
    with open(folder / "trimmed_tc.csv", "w") as csv:
        csv.write("draw,code,tc_ppm\n")
        for draw, (code, value) in enumerate(zip(codes, tc), 1):
            csv.write(f"{draw},{code},{value:.4f}\n")
    print(f"vref_sigma_pct = {np.std(readings) / np.mean(readings) * 100:.4f}")
    print(f"codes from {codes.min()} to {codes.max()}")
    print(f"tc_median_ppm = {np.median(tc):.3f}")
    print(f"tc_p99_ppm = {np.percentile(tc, 99):.3f}")
    print(f"tc_worst_ppm = {np.max(tc):.3f}")
    print(f"trim_yield_25_pct = {np.mean(tc <= TC_STRETCH_PPM) * 100:.2f}")
    print(f"trim_yield_pct = {np.mean(tc <= TC_LIMIT_PPM) * 100:.2f}")


def noise_figures(folder, netlist, temp_c):
    frequency, density, rppd_power, total = core_noise(folder, netlist, temp_c)
    integrated = model.integrated_noise(frequency, density, NOISE_START_HZ, NOISE_STOP_HZ)
    if abs(integrated / total - 1) > 0.02:
        raise ValueError(f"integrated noise {integrated:.4g} V against ngspice's {total:.4g} V")
    shares = [float(np.interp(spot, frequency, rppd_power / density ** 2)) for spot in NOISE_SPOTS_HZ]
    if not all(share > 0 for share in shares):
        raise ValueError("the rppd resistors give no noise in .noise")
    print("noise figures are estimates from .noise of the core at the middle code")
    for spot, share in zip(NOISE_SPOTS_HZ, shares):
        label = f"{spot / 1e3:g}k"
        print(f"noise_{label}_nv_est = {model.spot_density(frequency, density, spot) * 1e9:.2f}")
        print(f"noise_rppd_share_{label}_pct = {share * 100:.2f}")
    print(f"noise_uv_est = {integrated * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())
