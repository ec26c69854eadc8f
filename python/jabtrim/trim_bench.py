"""Trim bench: read VREF and VBE through the test pin at 27 C, pick the code, sweep temperature."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import trim
from .ngspice import read_figures, run_deck

ROOT = Path(__file__).resolve().parents[2]
SWEEP_TEMPS = list(range(-40, 86))
TRIM_TEMP_C = 27

# Running state: both loops hold their inputs within 2 mV, and R1 carries
# 2 kT/q ln 8 within 10 %
LOOP_LIMIT_V = 2e-3
R1_TOLERANCE = 0.1
BOLTZMANN_V_PER_K = 8.617333e-5

# Operating point by a 400 us power-up transient from all nodes at zero. It
# is the fallback only, because it takes 15 s on the core and every later
# analysis of the deck repeats it, and because a dc sweep aborts with it set.
POWER_UP = "optran 0 0 0 100n 400u 0"
CORE_NODESET = (
    ".nodeset v(pb)='vdd-1.2' v(vref)=1.25 v(a1)=0.67 v(xcore.a2)=1.34 "
    "v(b3)=1.34 v(xcore.x)=0.67 v(xcore.m1g)=0.4 v(xcore.sense)={vdd}"
)
TOP_NODESET = (
    ".nodeset v(xtop.pb)='vdd-1.2' v(vref)=1.25 v(xtop.a1)=0.67 v(xtop.xcore.a2)=1.34 "
    "v(xtop.b3)=1.34 v(xtop.xcore.x)=0.67 v(xtop.xcore.m1g)=0.4 v(xtop.xcore.sense)={vdd}"
)


def header():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise RuntimeError(f"{variable} does not name a file: {path!r}")
        lines.append(f".include {path}")
    lines.append(f".include {ROOT / 'spice' / 'bandgap_core.spice'}")
    lines.append(f".include {ROOT / 'spice' / 'jabtrim.spice'}")
    return "\n".join(lines)


def trim_sources(code, supply="vdd"):
    bits = [(code >> k) & 1 for k in range(5)]
    return "\n".join(f"vt{k} t{k} 0 {{{supply}*{bit}}}" for k, bit in enumerate(bits))


def core_deck(title, code, control, nodeset=CORE_NODESET):
    return f"""{title}
{header()}
{trim_sources(code)}
vdd vdd 0 {{vdd}}
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core
{nodeset}
.option method=gear reltol=1e-4
.control
set num_threads=1
{control}
.endc
.end
"""


def r1_expected(temp_c):
    """Voltage across R1 in the running state, two delta-VBE of a 1:8 pair."""
    return 2 * BOLTZMANN_V_PER_K * (temp_c + 273.15) * math.log(8)


def running_problem(a1_input_v, a2_input_v, r1_v, temp_c):
    """What keeps an operating point from the running state, or None when it runs."""
    problems = []
    if not abs(a1_input_v) < LOOP_LIMIT_V:
        problems.append(f"A1 input at {a1_input_v * 1e3:.3f} mV")
    if not abs(a2_input_v) < LOOP_LIMIT_V:
        problems.append(f"A2 input at {a2_input_v * 1e3:.3f} mV")
    expected = r1_expected(temp_c)
    if not abs(r1_v / expected - 1) < R1_TOLERANCE:
        problems.append(f"R1 at {r1_v * 1e3:.2f} mV, {expected * 1e3:.2f} mV expected")
    return ", ".join(problems) or None


def check_running(a1_input_v, a2_input_v, r1_v, temp_c, where):
    """Refuse a reading taken outside the running state."""
    problem = running_problem(a1_input_v, a2_input_v, r1_v, temp_c)
    if problem:
        raise RuntimeError(f"core is not running in {where}: {problem}")


def state_lines(prefix="", suffix=""):
    """Control lines printing A1's and A2's inputs and R1 of the last operating point."""
    return f"""let a1_input = v({prefix}xcore.a2) - v({prefix}b3)
let a2_input = v({prefix}xcore.x) - v({prefix}a1)
let r1 = v({prefix}b3) - v({prefix}b2)
echo "core_a1_input_v{suffix} = $&a1_input"
echo "core_a2_input_v{suffix} = $&a2_input"
echo "core_r1_v{suffix} = $&r1"
"""


def state_names(suffix=""):
    return [f"core_a1_input_v{suffix}", f"core_a2_input_v{suffix}", f"core_r1_v{suffix}"]


def run_running(folder, name, make_deck, names, suffixes=("",), temp_c=TRIM_TEMP_C):
    """Figures of a deck of operating points at temp_c, 27 C unless given, each checked for the running state.

    The deck is run first with ngspice's own operating point. When any point
    misses the running state or fails to solve, it is run again with every
    operating point taken from power-up, and a miss there is an error.
    """
    wanted = list(names) + [check for suffix in suffixes for check in state_names(suffix)]
    for start in ("", POWER_UP):
        label = f"{name}_power_up" if start else name
        try:
            figures = read_figures(run_deck(make_deck(start), folder, label), wanted)
        except (RuntimeError, ValueError) as error:
            # Name the log rather than quote ngspice's message, so that this
            # run's output never carries a simulator error line of its own
            problem = f"no operating point, see {label}.log" if not start else str(error)
        else:
            problems = []
            for suffix in suffixes:
                found = running_problem(*(figures[check] for check in state_names(suffix)), temp_c)
                if found:
                    problems.append(f"{suffix.strip('_') or 'op'}: {found}")
            problem = "; ".join(problems)
            if not problem:
                return figures
        if start:
            raise RuntimeError(f"core is not running in {label}: {problem}")
        print(f"{name}: {problem}; solving again from power-up", flush=True)


def read_through_pin(folder, code=trim.MIDDLE_CODE):
    """VREF (mux code 001) and VBE (code 010) at 27 C as the tester sees them."""
    readings = {}
    for name, select in (("reading_v", 0), ("vbe_reading_v", 1)):
        readings[name] = read_pin(folder, name, select, code)
    return readings


def read_pin(folder, name, select, code):
    """Pin voltage into 10 Mohm with one mux enable held high, DC at 27 C."""
    trim_pins = "\n".join(
        f"vtr{k} trim{k} 0 {{vddd*{(code >> k) & 1}}}" for k in range(5)
    )
    selects = "\n".join(
        f"vsel{k} sel{k} 0 {{vddd*{int(k == select)}}}" for k in range(5)
    )

    def deck(start):
        return f"""trim reading through the test pin
{header()}
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
{trim_pins}
{selects}
xtop vref atest trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 vddd vdd 0 jabtrim
rpin atest 0 10meg
{TOP_NODESET}
.option method=gear reltol=1e-4
.control
set num_threads=1
option temp={TRIM_TEMP_C}
{start}
op
let reading = v(atest)
echo "{name} = $&reading"
{state_lines("xtop.")}
.endc
.end
"""

    return run_running(folder, name, deck, [name])[name]


def sweep_control(name):
    return f"""dc temp {TRIM_TEMP_C} {SWEEP_TEMPS[-1]} 1
let r1 = v(b3) - v(b2)
let a1_input = v(xcore.a2) - v(b3)
let a2_input = v(xcore.x) - v(a1)
wrdata {name}_up.txt v(vref) r1 a1_input a2_input
dc temp {TRIM_TEMP_C} {SWEEP_TEMPS[0]} -1
let r1 = v(b3) - v(b2)
let a1_input = v(xcore.a2) - v(b3)
let a2_input = v(xcore.x) - v(a1)
wrdata {name}_down.txt v(vref) r1 a1_input a2_input
"""


def sweep(folder, code):
    """VREF of the core from -40 to 85 C at one code.

    Two sweeps in 1 C steps start from 27 C, one up and one down: a sweep
    that started at either end failed to converge there on some codes.
    """
    name = f"sweep_{code}"
    files = (Path(folder) / f"{name}_up.txt", Path(folder) / f"{name}_down.txt")
    for path in files:
        path.unlink(missing_ok=True)
    try:
        run_deck(core_deck(f"trim sweep at code {code}", code, sweep_control(name)), folder, name)
        return read_sweep(*files)
    except RuntimeError as error:
        reason = str(error) if "not running" in str(error) else f"no sweep, see {name}.log"
        print(f"{name}: {reason}; sweeping again from the power-up state", flush=True)
    except ValueError:
        print(f"{name}: incomplete sweep; sweeping again from the power-up state", flush=True)

    # Hint every node with the power-up state at 27 C, because a dc sweep
    # aborts with the power-up operating point set
    for path in files:
        path.unlink(missing_ok=True)
    nodeset = power_up_nodeset(folder, code)
    deck = core_deck(f"trim sweep at code {code} from power-up", code, sweep_control(name), nodeset)
    run_deck(deck, folder, f"{name}_power_up")
    return read_sweep(*files)


def power_up_nodeset(folder, code):
    """A .nodeset line holding every node of the core's power-up state at 27 C."""
    name = f"power_up_{code}"
    control = f"""{POWER_UP}
option temp={TRIM_TEMP_C}
op
print all > {name}_nodes.txt
{state_lines()}
"""
    log = run_deck(core_deck(f"power-up state at code {code}", code, control, ""), folder, name)
    figures = read_figures(log, state_names())
    check_running(*(figures[check] for check in state_names()), TRIM_TEMP_C, f"the power-up state at code {code}")
    return nodeset_line(Path(folder) / f"{name}_nodes.txt")


def nodeset_line(path):
    """Node voltages of a printed operating point as one .nodeset line; branch and device nodes are left out."""
    hints = []
    for line in Path(path).read_text().splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        node, value = fields[0].strip(), fields[1].strip()
        if not node or "#" in node or node.startswith(("n.", "i(", "@")):
            continue
        hints.append(f"v({node})={float(value):.6g}")
    if not hints:
        raise ValueError(f"no node voltages in {path}")
    return ".nodeset " + " ".join(hints)


def read_sweep(*paths):
    """Temperatures and VREF of one or more sweep files, every point checked for a running core."""
    points = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 8 or len(set(fields[0::2])) != 1:
                raise ValueError(f"unexpected sweep line in {path}: {line!r}")
            temp_c, vref, r1, a1_input, a2_input = (float(field) for field in [fields[0], *fields[1::2]])
            check_running(a1_input, a2_input, r1, temp_c, f"{path} at {fields[0]} C")
            points.setdefault(round(temp_c, 6), vref)
    temps = sorted(points)
    if [round(t) for t in temps] != SWEEP_TEMPS:
        raise ValueError(f"sweeps in {', '.join(map(str, paths))} do not cover {SWEEP_TEMPS[0]} to {SWEEP_TEMPS[-1]} C in 1 C steps")
    return temps, [points[t] for t in temps]


def vref_at_codes(folder, codes):
    """VREF of the core at the trim temperature, 27 C, for several codes."""
    supply = float(os.environ.get("SIGNOFF_VDD", "3.3"))

    def deck(start):
        lines = [f"option temp={TRIM_TEMP_C}", start]
        for code in codes:
            for k in range(5):
                lines.append(f"alter vt{k} dc={supply * ((code >> k) & 1)}")
            lines.append("op")
            lines.append(f"let v_{code} = v(vref)")
            lines.append(f'echo "vref_code_{code} = $&v_{code}"')
            lines.append(state_lines(suffix=f"_code_{code}"))
        return core_deck("trim range", trim.MIDDLE_CODE, "\n".join(lines))

    names = [f"vref_code_{code}" for code in codes]
    figures = run_running(folder, "range", deck, names, [f"_code_{code}" for code in codes])
    return [figures[name] for name in names]


def slope(temps, volts):
    mean_t = sum(temps) / len(temps)
    mean_v = sum(volts) / len(volts)
    num = sum((t - mean_t) * (v - mean_v) for t, v in zip(temps, volts))
    den = sum((t - mean_t) ** 2 for t in temps)
    return num / den


def characterise(folder):
    """Zero-TC voltage and step at this corner, from three codes."""
    codes = [8, 16, 24]
    v27, slopes = [], []
    for code in codes:
        temps, volts = sweep(folder, code)
        v27.append(volts[SWEEP_TEMPS.index(TRIM_TEMP_C)])
        slopes.append(slope(temps, volts))
        print(f"code {code}: VREF(27 C) {v27[-1]:.5f} V, slope {slopes[-1] * 1e6:.2f} uV/C", flush=True)
    step = (v27[-1] - v27[0]) / (codes[-1] - codes[0])

    def deck(start):
        control = f"""option temp={TRIM_TEMP_C}
{start}
op
let vbe = v(a1)
echo "vbe_v = $&vbe"
{state_lines()}
"""
        return core_deck("VBE at 27 C", trim.MIDDLE_CODE, control)

    vbe = run_running(folder, "vbe", deck, ["vbe_v"])["vbe_v"]
    print(f"vbe_v = {vbe:.5f}")
    print(f"v_star_v = {trim.zero_tc_voltage(codes, v27, slopes):.5f}")
    print(f"step_mv = {step * 1e3:.4f}")


def write_sweep(path, code, temps, volts):
    """Write the trimmed sweep for the datasheet's curves."""
    lines = [f"# code {code}", "temp_c,vref_v"]
    lines += [f"{t:g},{v:.7f}" for t, v in zip(temps, volts)]
    path.write_text("\n".join(lines) + "\n")


def mismatch_sample():
    """True in a mismatch sample, where signoff sets the sample's seed; the nominal run leaves it empty."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterise", action="store_true", help="print V* and the step instead")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    if args.characterise:
        characterise(folder)
        return 0

    print("reading VREF and VBE through the test pin at 27 C", flush=True)
    reading = read_through_pin(folder)
    v_star = trim.part_v_star(reading["vbe_reading_v"])
    code = trim.pick_code(reading["reading_v"], v_star=v_star)
    print(f"reading_v = {reading['reading_v']:.6f}")
    print(f"vbe_reading_v = {reading['vbe_reading_v']:.6f}")
    print(f"v_star_v = {v_star:.6f}")
    print(f"code = {code}")

    print(f"sweeping -40 to 85 C at code {code}", flush=True)
    temps, volts = sweep(folder, code)
    v_nominal = volts[SWEEP_TEMPS.index(TRIM_TEMP_C)]
    write_sweep(folder / "trimmed_sweep.csv", code, temps, volts)
    print(f"vref_trimmed_v = {v_nominal:.6f}")
    print(f"tc_ppm = {trim.box_tc_ppm(temps, volts, v_nominal):.3f}")

    # Skip the range in a mismatch sample, because only tc_ppm is read there
    if mismatch_sample():
        print(f"mismatch sample {os.environ['SIGNOFF_SEED']}: range not read", flush=True)
        return 0

    print("reading codes 0, 16 and 31 at 27 C", flush=True)
    low, middle, high = vref_at_codes(folder, [0, trim.MIDDLE_CODE, trim.CODES - 1])
    print(f"step_mv = {(high - low) / (trim.CODES - 1) * 1e3:.4f}")
    print(f"range_pct = {trim.range_pct(low, middle, high):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
