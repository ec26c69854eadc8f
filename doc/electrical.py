#!/usr/bin/env python3
# Electrical characteristics table

import argparse
import csv
import statistics
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]

# Rows of the table: sign-off row, parameter, conditions, source
CORE = "transistors, drawn blocks extracted"
ROWS = [
    ("function", "Reference voltage, middle code", "no load", CORE),
    ("function_loaded", "Reference voltage, middle code", "10 pF and 2 uA on vref", CORE),
    ("tc", "Temperature coefficient after trim", "box method, -40 to 85 C", CORE),
    ("tc_mismatch", "Temperature coefficient after trim, 30 mismatch samples", "tt, typical is the median", CORE),
    ("vref_sigma", "VREF sigma before trim", "30 mismatch samples, tt", CORE),
    ("weighting", "Voltage across R3 over delta-VBE", "", CORE),
    ("offset_a1", "Gain of A1's offset to VREF over K+1", "", CORE),
    ("offset_a2", "Gain of A2's offset to VREF over K+1", "", CORE),
    ("trim_range", "Trim reach", "27 C", CORE),
    ("idd", "Supply current, vdd and vddd", "", CORE),
    ("psrr", "Supply rejection", "10 kHz", CORE),
    ("ripple", "VREF ripple", "100 mV peak to peak, 20 MHz square wave with 1 ns edges through 10 ohm on vdd", CORE),
    ("startup", "Start-up time after the supply ramp", "1 ms ramp", CORE),
    ("startup_loaded", "Start-up time after the supply ramp", "1 ms ramp, 10 pF and 2 uA on vref", CORE),
    ("testpin", "Test-pin error against VREF", "20 us after the code loads, 10 Mohm and 50 pF", CORE),
    ("codes_vref_hold", "VREF move while other codes are read",
     "first 25 us after each code loads. With code 100 or 101 held until the pin settles, "
     "VREF moves by more than 1 mV, which fails", CORE),
    ("dip_recovery", "VREF change 200 us after a supply dip", "", CORE),
    ("pm_a1", "Phase margin, loop of A1", "test mux open", CORE),
    ("pm_a1_pin", "Phase margin, loop of A1", "PB on the test pin", CORE),
    ("pm_a1_b3", "Phase margin, loop of A1", "R1's top on the test pin", CORE),
    ("pm_a1_b2", "Phase margin, loop of A1", "R1's bottom on the test pin", CORE),
    ("gm_a1", "Gain margin, loop of A1", "test mux open", CORE),
    ("pm_a2", "Phase margin, loop of A2", "0 to 60 pF on vref", CORE),
    ("gm_a2", "Gain margin, loop of A2", "0 to 60 pF on vref", CORE),
    ("sat_margin", "Smallest vds - vdsat of the saturated MOS", "operating point", CORE),
    ("low_state_recovery", "Recovery after the core is held off", "", CORE),
    ("vddd_detect_margin", "Margin of the vddd loss detector below 1.08 V", "", "transistors"),
    ("vce_dc", "Largest VCE of any npn13G2", "operating point", CORE),
    ("model", "Model against transistors, VREF from -40 to 85 C", "trimmed code", "model and transistors"),
    ("trim_yield", "Trim yield, TC at most 40 ppm/C", "500 model draws", "model"),
    ("flow_slack_slow", "Register slack, slow corner, 10 MHz", "5 % derate, routed", "routed register"),
    ("flow_slack_fast", "Register slack, fast corner, 10 MHz", "5 % derate, routed", "routed register"),
]


def read_values(path):
    """Values of values.csv by row, each a list of (where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: not a values table (columns {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"{path}:{number}: value {record['value']!r} is not a number") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record.get("netlist", "")))
    return values


def corner_of(where):
    return where.split()[0] if where else ""


def summarise(entries):
    """Smallest, typical and largest value of a row.

    Typical is the tt value, or the median of a row's mismatch samples. A
    ratio is given in percent.
    """
    numbers = [value for _, value, _, _ in entries]
    unit = entries[0][2]
    typical = [value for where, value, _, _ in entries if where.split(",")[0] == "tt"]
    samples = sorted(value for where, value, _, _ in entries if " sample " in f" {where} ")
    if samples:
        typical = [statistics.median(samples)]
    low, middle, high = min(numbers), (typical[0] if len(typical) == 1 else None), max(numbers)
    if unit == "ratio":
        return low * 100, (None if middle is None else middle * 100), high * 100, "%"
    return low, middle, high, unit


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def table(values, run):
    lines = [
        "Electrical characteristics",
        "--------------------------",
        "",
        f"Figures of {run}, over the corners tt, slow_cold and fast_hot unless the",
        "conditions say otherwise. This section is written by ``doc/electrical.py``",
        "from the run's values table; edit the script, not the section.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 24 9 9 9 7 12",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    missing = []
    for row, parameter, conditions, source in ROWS:
        if row not in values:
            missing.append(row)
            continue
        low, typical, high, unit = summarise(values[row])
        lines += [
            f"   * - {parameter}",
            f"     - {conditions}",
            f"     - {number(low)}",
            f"     - {number(typical)}",
            f"     - {number(high)}",
            f"     - {unit}",
            f"     - {source}",
        ]
    if missing:
        lines += ["", "Rows without a figure in this run: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical characteristics from a sign-off run.")
    parser.add_argument("values", type=Path, nargs="+",
                        help="values.csv of signoff run, then of later runs whose rows replace it")
    parser.add_argument("--run", required=True, help="words naming the runs, for the text")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    # Rows of the later runs, gathered over all of them, replace the first run's
    print(f"reading {arguments.values[0]}")
    values = read_values(arguments.values[0])
    later = {}
    for path in arguments.values[1:]:
        print(f"reading {path}")
        for row, entries in read_values(path).items():
            later.setdefault(row, []).extend(entries)
    values.update(later)
    text = table(values, arguments.run)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
