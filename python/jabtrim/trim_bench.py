"""Trim bench: read VREF and VBE through the test pin at 27 C, pick the code, sweep temperature."""

import argparse
import os
import sys
from pathlib import Path

from . import trim
from .ngspice import read_figures, run_deck

ROOT = Path(__file__).resolve().parents[2]
SWEEP_TEMPS = list(range(-40, 90, 5))
CORE_NODESET = (
    ".nodeset v(pb)='vdd-1.2' v(vref)=1.25 v(a1)=0.71 v(xcore.a2)=1.41 "
    "v(b3)=1.41 v(xcore.x)=0.71 v(xcore.m1g)=0.4 v(xcore.sense)={vdd}"
)
TOP_NODESET = (
    ".nodeset v(xtop.pb)='vdd-1.2' v(vref)=1.25 v(xtop.a1)=0.71 v(xtop.xcore.a2)=1.41 "
    "v(xtop.b3)=1.41 v(xtop.xcore.x)=0.71 v(xtop.xcore.m1g)=0.4 v(xtop.xcore.sense)={vdd}"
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
echo "{name} = $&reading"
.endc
.end
"""
    return read_figures(run_deck(deck, folder, name), [name])[name]


def sweep(folder, code):
    """VREF of the core from -40 to 85 C at one code."""
    name = f"sweep_{code}"
    control = f"""dc temp {SWEEP_TEMPS[0]} {SWEEP_TEMPS[-1]} 5
wrdata {name}.txt v(vref)
"""
    run_deck(core_deck(f"trim sweep at code {code}", code, control), folder, name)
    return read_sweep(Path(folder) / f"{name}.txt")


def read_sweep(path):
    temps, volts = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"unexpected sweep line in {path}: {line!r}")
        temps.append(float(fields[0]))
        volts.append(float(fields[1]))
    if [round(t) for t in temps] != SWEEP_TEMPS:
        raise ValueError(f"sweep in {path} does not cover {SWEEP_TEMPS[0]} to {SWEEP_TEMPS[-1]} C")
    return temps, volts


def vref_at_codes(folder, codes):
    """VREF of the core at the trim temperature, 27 C, for several codes."""
    supply = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    lines = ["option temp=27"]
    for code in codes:
        for k in range(5):
            lines.append(f"alter vt{k} dc={supply * ((code >> k) & 1)}")
        lines.append("op")
        lines.append(f"let v_{code} = v(vref)")
        lines.append(f'echo "vref_code_{code} = $&v_{code}"')
    control = "\n".join(lines)
    log = run_deck(core_deck("trim range", trim.MIDDLE_CODE, control), folder, "range")
    names = [f"vref_code_{code}" for code in codes]
    figures = read_figures(log, names)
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
        v27.append(volts[SWEEP_TEMPS.index(25)] + (volts[SWEEP_TEMPS.index(30)] - volts[SWEEP_TEMPS.index(25)]) * 0.4)
        slopes.append(slope(temps, volts))
        print(f"code {code}: VREF(27 C) {v27[-1]:.5f} V, slope {slopes[-1] * 1e6:.2f} uV/C", flush=True)
    step = (v27[-1] - v27[0]) / (codes[-1] - codes[0])
    control = """option temp=27
op
let vbe = v(a1)
echo "vbe_v = $&vbe"
"""
    log = run_deck(core_deck("VBE at 27 C", trim.MIDDLE_CODE, control), folder, "vbe")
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
    v_nominal = volts[SWEEP_TEMPS.index(25)]
    print(f"vref_trimmed_v = {v_nominal:.6f}")
    print(f"tc_ppm = {trim.box_tc_ppm(temps, volts, v_nominal):.3f}")

    print("reading codes 0, 16 and 31 at 27 C", flush=True)
    low, middle, high = vref_at_codes(folder, [0, trim.MIDDLE_CODE, trim.CODES - 1])
    print(f"step_mv = {(high - low) / (trim.CODES - 1) * 1e3:.4f}")
    print(f"range_pct = {trim.range_pct(low, middle, high):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
