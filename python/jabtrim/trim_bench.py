"""Trim bench: read VREF and VBE through the test pin at 27 C, pick the code, sweep temperature."""

import argparse
import os
import sys
from pathlib import Path

from . import trim
from .ngspice import read_figures, run_deck

ROOT = Path(__file__).resolve().parents[2]
SWEEP_TEMPS = list(range(-40, 86))

# R1 carries 2 delta-VBE, 80 to 130 mV, only while the core runs
RUNNING_R1_V = 0.06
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


def core_deck(title, code, control):
    return f"""{title}
{header()}
{trim_sources(code)}
vdd vdd 0 {{vdd}}
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core
{CORE_NODESET}
.option method=gear reltol=1e-4
.control
set num_threads=1
{control}
.endc
.end
"""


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
    deck = f"""trim reading through the test pin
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
option temp=27
op
let reading = v(atest)
let r1 = v(xtop.b3) - v(xtop.b2)
echo "{name} = $&reading"
echo "core_r1_v = $&r1"
.endc
.end
"""
    figures = read_figures(run_deck(deck, folder, name), [name, "core_r1_v"])
    check_running(figures["core_r1_v"], name)
    return figures[name]


def check_running(r1_v, where):
    """Refuse a reading taken while the core sits in its zero-current state."""
    if not r1_v >= RUNNING_R1_V:
        raise RuntimeError(f"core is not running in {where}: R1 holds {r1_v} V")


def sweep(folder, code):
    """VREF of the core from -40 to 85 C at one code.

    Two sweeps in 1 C steps start from 27 C, one up and one down: a sweep
    that started at either end failed to converge there on some codes.
    """
    name = f"sweep_{code}"
    control = f"""dc temp 27 {SWEEP_TEMPS[-1]} 1
let r1 = v(b3) - v(b2)
wrdata {name}_up.txt v(vref) r1
dc temp 27 {SWEEP_TEMPS[0]} -1
let r1 = v(b3) - v(b2)
wrdata {name}_down.txt v(vref) r1
"""
    run_deck(core_deck(f"trim sweep at code {code}", code, control), folder, name)
    return read_sweep(Path(folder) / f"{name}_up.txt", Path(folder) / f"{name}_down.txt")


def read_sweep(*paths):
    """Temperatures and VREF of one or more sweep files, every point checked for a running core."""
    points = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4 or fields[0] != fields[2]:
                raise ValueError(f"unexpected sweep line in {path}: {line!r}")
            check_running(float(fields[3]), f"{path} at {fields[0]} C")
            points.setdefault(round(float(fields[0]), 6), float(fields[1]))
    temps = sorted(points)
    if [round(t) for t in temps] != SWEEP_TEMPS:
        raise ValueError(f"sweeps in {', '.join(map(str, paths))} do not cover {SWEEP_TEMPS[0]} to {SWEEP_TEMPS[-1]} C in 1 C steps")
    return temps, [points[t] for t in temps]


def vref_at_codes(folder, codes):
    """VREF of the core at the trim temperature, 27 C, for several codes."""
    supply = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    lines = ["option temp=27"]
    for code in codes:
        for k in range(5):
            lines.append(f"alter vt{k} dc={supply * ((code >> k) & 1)}")
        lines.append("op")
        lines.append(f"let v_{code} = v(vref)")
        lines.append(f"let r1_{code} = v(b3) - v(b2)")
        lines.append(f'echo "vref_code_{code} = $&v_{code}"')
        lines.append(f'echo "core_r1_code_{code} = $&r1_{code}"')
    control = "\n".join(lines)
    log = run_deck(core_deck("trim range", trim.MIDDLE_CODE, control), folder, "range")
    names = [f"vref_code_{code}" for code in codes]
    checks = [f"core_r1_code_{code}" for code in codes]
    figures = read_figures(log, names + checks)
    for check in checks:
        check_running(figures[check], f"the range reading, {check}")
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
        v27.append(volts[SWEEP_TEMPS.index(27)])
        slopes.append(slope(temps, volts))
        print(f"code {code}: VREF(27 C) {v27[-1]:.5f} V, slope {slopes[-1] * 1e6:.2f} uV/C", flush=True)
    step = (v27[-1] - v27[0]) / (codes[-1] - codes[0])
    control = """option temp=27
op
let vbe = v(a1)
let r1 = v(b3) - v(b2)
echo "vbe_v = $&vbe"
echo "core_r1_v = $&r1"
"""
    log = run_deck(core_deck("VBE at 27 C", trim.MIDDLE_CODE, control), folder, "vbe")
    check_running(read_figures(log, ["core_r1_v"])["core_r1_v"], "the VBE reading")
    print(f"vbe_v = {read_figures(log, ['vbe_v'])['vbe_v']:.5f}")
    print(f"v_star_v = {trim.zero_tc_voltage(codes, v27, slopes):.5f}")
    print(f"step_mv = {step * 1e3:.4f}")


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
    v_nominal = volts[SWEEP_TEMPS.index(27)]
    print(f"vref_trimmed_v = {v_nominal:.6f}")
    print(f"tc_ppm = {trim.box_tc_ppm(temps, volts, v_nominal):.3f}")

    print("reading codes 0, 16 and 31 at 27 C", flush=True)
    low, middle, high = vref_at_codes(folder, [0, trim.MIDDLE_CODE, trim.CODES - 1])
    print(f"step_mv = {(high - low) / (trim.CODES - 1) * 1e3:.4f}")
    print(f"range_pct = {trim.range_pct(low, middle, high):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
