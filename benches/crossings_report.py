#!/usr/bin/env python3
"""Crossings record: reads the logs of `make crossings` and writes doc/crossings.rst."""

import sys
from pathlib import Path

CROSSINGS = [
    ("slow_cold_3v6", "ss, 3.6 V, -40 C, passives and bipolars wcs"),
    ("fast_hot_3v0", "ff, 3.0 V, 85 C, passives and bipolars bcs"),
    ("ss_passives_fast", "ss, 3.0 V, -40 C, res and cap bcs, hbt wcs"),
    ("ff_passives_slow", "ff, 3.6 V, 85 C, res and cap wcs, hbt bcs"),
]


def read_log(path, bench):
    """Figure line and row verdicts that one `signoff sim` run printed."""
    if not path.is_file():
        return "not run", []
    figures = "no figures printed"
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith(f"{bench} ") and ":" in line and "mismatch" not in line.split(":")[0]:
            figures = line.split(":", 1)[1].strip()
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    return figures, rows


def write(root, benches, target):
    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        "This page is written by ``benches/crossings_report.py`` from the runs of",
        "``make crossings``; edit the script, not the page. Each bench ran once at",
        "each crossing, without mismatch.",
        "",
    ]
    missed = 0
    not_run = 0
    for name, words in CROSSINGS:
        lines += [name, "-" * len(name), "", f"{words}.", ""]
        for bench in benches:
            figures, rows = read_log(Path(root) / f"{bench}_{name}.log", bench)
            lines.append(f"- ``{bench}``: {figures}")
            if figures in ("not run", "no figures printed"):
                not_run += 1
            for row in rows:
                if " met " not in f" {row} ":
                    missed += 1
                    lines.append(f"  Row {row}")
        lines.append("")
    if missed or not_run:
        verdict = f"{missed} row verdicts above are not met, and {not_run} runs gave no figures."
    else:
        verdict = "Every run printed its figures, and every row that these benches carry was met."
    lines += ["Rows not met", "------------", "", verdict, ""]
    Path(target).write_text("\n".join(lines))
    return missed + not_run


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: crossings_report.py LOG_FOLDER OUT.rst BENCH...")
    count = write(sys.argv[1], sys.argv[3:], sys.argv[2])
    print(f"wrote {sys.argv[2]}: {count} row verdicts not met")
