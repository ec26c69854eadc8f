#!/usr/bin/env python3
"""Mismatch record: reads the sample runs of `make mismatch` and writes doc/mismatch.rst."""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(error|failed|exited)", re.IGNORECASE)

# Bench, log file of one sample, figures read
BENCHES = [
    ("op", "run.log", ["vref_v"]),
    ("offset", "run.log", ["offset_a1_mv", "offset_a2_mv"]),
    ("trim", "command.log", ["tc_ppm", "code"]),
]


def read_figures(text):
    """Last value printed under each name, as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_bench(root, bench, log_name, names):
    """Figures of every sample of one bench, and the samples that gave none."""
    folder = Path(root) / bench / "spec" / bench
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise FileNotFoundError(f"no samples of {bench} under {folder}")
    values = {name: [] for name in names}
    failures = []
    for sample in samples:
        log = sample / log_name
        text = log.read_text(errors="replace") if log.is_file() else ""
        figures = read_figures(text)
        missing = [name for name in names if name not in figures]
        if missing:
            reason = next((line.strip() for line in text.splitlines() if ERROR.search(line)), "no log")
            failures.append((sample.name, reason[:160]))
            continue
        for name in names:
            values[name].append(figures[name])
    return len(samples), values, failures


def percentile(values, share):
    """Value below which the given share of the sorted values lies (nearest rank)."""
    if not values:
        raise ValueError("no values")
    ordered = sorted(values)
    rank = max(1, -(-len(ordered) * share // 1))
    return ordered[int(rank) - 1]


def summary(root):
    """Figures of the record, from the sample runs of the benches that ran."""
    results = {}
    failures = {}
    counts = {}
    for bench, log_name, names in BENCHES:
        try:
            counts[bench], values, failures[bench] = read_bench(root, bench, log_name, names)
        except FileNotFoundError:
            counts[bench], failures[bench] = 0, []
            continue
        results.update(values)
    if not any(counts.values()):
        raise FileNotFoundError(f"no sample runs under {root}")
    figures = {"counts": counts, "failures": failures}
    if counts["op"]:
        vref = results["vref_v"]
        if len(vref) < 2:
            raise ValueError("too few op samples ran to give a spread")
        figures["vref_sigma_mv"] = statistics.stdev(vref) * 1e3
        figures["vref_sigma_pct"] = statistics.stdev(vref) / statistics.mean(vref) * 100
    if counts["offset"]:
        figures["offset_a1_sigma_mv"] = statistics.stdev(results["offset_a1_mv"])
        figures["offset_a2_sigma_mv"] = statistics.stdev(results["offset_a2_mv"])
    if counts["trim"]:
        tc = results["tc_ppm"]
        figures.update({
            "tc_median": statistics.median(tc),
            "tc_p99": percentile(tc, 0.99),
            "tc_worst": max(tc),
            "tc_over_40": sum(value > 40 for value in tc),
            "tc_over_25": sum(value > 25 for value in tc),
            "tc_count": len(tc),
            "codes": (min(results["code"]), max(results["code"])),
        })
    return figures


def shown(figures, key, form):
    """A figure in the given format, or 'not run' when its bench did not run."""
    if key not in figures:
        return "not run"
    value = figures[key]
    return form.format(*value) if isinstance(value, tuple) else form.format(value)


def write(figures, target):
    counts = figures["counts"]
    lines = [
        "Mismatch record",
        "===============",
        "",
        "This page is written by ``benches/mismatch_report.py`` from the sample runs",
        "of ``make mismatch``; edit the script, not the page. The runs are",
        "",
        "::",
        "",
    ]
    for bench, _, _ in BENCHES:
        lines.append(f"    signoff sim signoff/jabtrim.toml {bench} --corner tt --samples 300")
    lines += [
        "",
        "at the typical corner, with the kit's mismatch models, on the schematic",
        "of the trim ladder, A2, the bias mirror and the start-up and the extracted",
        "views of the bipolar array, the resistor array and A1. Each part is trimmed",
        "by the production procedure (VREF and VBE read through the test pin at",
        "27 C) and then swept from -40 to 85 C.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 50 20 30",
        "",
        "   * - Figure",
        "     - Value",
        "     - Target",
        f"   * - VREF sigma before trim ({counts['op']} samples)",
        "     - " + (shown(figures, "vref_sigma_mv", "{:.2f} mV") + ", " + shown(figures, "vref_sigma_pct", "{:.3f} %")
                     if "vref_sigma_mv" in figures else "not run"),
        "     - 0.75 % (specification 1.5 %)",
        f"   * - A1 input offset sigma ({counts['offset']} samples)",
        "     - " + shown(figures, "offset_a1_sigma_mv", "{:.3f} mV"),
        "     - 0.5 mV",
        f"   * - A2 input offset sigma ({counts['offset']} samples)",
        "     - " + shown(figures, "offset_a2_sigma_mv", "{:.3f} mV"),
        "     - 0.5 mV",
        f"   * - Trimmed TC, median ({counts['trim']} parts)",
        "     - " + shown(figures, "tc_median", "{:.2f} ppm/C"),
        "     -",
        "   * - Trimmed TC, 99th percentile",
        "     - " + shown(figures, "tc_p99", "{:.2f} ppm/C"),
        "     - 25 ppm/C",
        "   * - Trimmed TC, worst part",
        "     - " + shown(figures, "tc_worst", "{:.2f} ppm/C"),
        "     - 40 ppm/C",
        "   * - Parts over 40 ppm/C, over 25 ppm/C",
        "     - " + (f"{figures['tc_over_40']}, {figures['tc_over_25']}" if "tc_over_40" in figures else "not run"),
        "     - 0, at most 1 %",
        "   * - Codes picked",
        "     - " + shown(figures, "codes", "{:.0f} to {:.0f}"),
        "     - 0 to 31",
        "",
        "Failures",
        "--------",
        "",
    ]
    any_failure = False
    for bench, _, _ in BENCHES:
        if not counts[bench]:
            any_failure = True
            lines.append(f"- ``{bench}``: not run")
        for sample, reason in figures["failures"][bench]:
            any_failure = True
            lines.append(f"- ``{bench}`` {sample}: {reason}")
    if not any_failure:
        lines.append("Every sample of the three benches ran and printed its figures.")
    Path(target).write_text("\n".join(lines) + "\n")


def main(root, target):
    print(f"reading sample runs under {root}", flush=True)
    figures = summary(root)
    write(figures, target)
    failed = sum(len(items) for items in figures["failures"].values())
    print(f"wrote {target}: VREF sigma {shown(figures, 'vref_sigma_pct', '{:.3f} %')}, "
          f"TC worst {shown(figures, 'tc_worst', '{:.2f} ppm/C')}, {failed} failed samples")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: mismatch_report.py RUN_ROOT OUT.rst")
    main(sys.argv[1], sys.argv[2])
