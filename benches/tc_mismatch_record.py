#!/usr/bin/env python3
"""Trimmed TC record of one tc_mismatch seed set"""

import re
import statistics
import sys
import textwrap
from pathlib import Path

NAMES = ("tc_ppm", "code")
FIGURE = re.compile(r"^\s*(tc_ppm|code)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"(error|failed|not running|exited|timed out)", re.IGNORECASE)


def read_sample(log):
    """tc_ppm and code of one sample's command.log, or the reason it gave none.

    A figure line that is not a number raises ValueError, because a garbled log
    must not pass as a sample that ran or one that failed.
    """
    if not log.is_file():
        return None, "no log"
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"garbled figure in {log}: {line.strip()!r}") from error
    if all(name in figures for name in NAMES):
        if figures["code"] != int(figures["code"]) or not 0 <= figures["code"] <= 31:
            raise ValueError(f"code out of the ladder in {log}: {figures['code']}")
        return figures, None
    reason = next((line.strip() for line in text.splitlines() if FAILURE.search(line)), "no tc_ppm printed")
    return None, reason[:160]


def read_samples(root, bench="trim"):
    """Every sample folder of the bench under ROOT, in sample order."""
    folder = Path(root) / "spec" / bench
    samples = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    results = []
    for sample in samples:
        figures, reason = read_sample(sample / "command.log")
        results.append((int(sample.name.rsplit("_", 1)[1]), figures, reason))
    return results


def summary(results, expected):
    """Median and worst TC of the samples that ran, and the ones that did not."""
    ran = [(sample, figures) for sample, figures, _ in results if figures]
    not_run = [(sample, reason) for sample, figures, reason in results if not figures]
    missing = max(expected - len(results), 0)
    tc = [figures["tc_ppm"] for _, figures in ran]
    worst = max(ran, key=lambda item: item[1]["tc_ppm"]) if ran else None
    return {
        "ran": len(ran),
        "expected": expected,
        "not_run": not_run,
        "missing": missing,
        "median": statistics.median(tc) if tc else None,
        "worst": worst,
        "every_sample_ran": not not_run and not missing and len(ran) == expected,
    }


def write(results, figures, target, seed, limit=40.0):
    lines = [
        "Trimmed TC on a second seed set",
        "===============================",
        "",
        "The tc_mismatch row judges the trimmed TC of 30 fixed-seed mismatch",
        "samples at the typical corner against 40 ppm/C. This record runs the trim",
        f"bench on another draw of samples (``--seed {seed}``), so that you can see",
        "whether the row depends on its draw. Each part is trimmed by the production",
        "procedure and swept from -40 to 85 C. The page is written by",
        "``benches/tc_mismatch_record.py`` from the runs of",
        "``make tc-mismatch-seed2``; edit the script, not the page.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 35 35",
        "",
        "   * - Sample",
        "     - Trimmed TC (ppm/C)",
        "     - Code",
    ]
    for sample, values, reason in results:
        if values:
            lines += [f"   * - {sample}", f"     - {values['tc_ppm']:.3f}", f"     - {values['code']:.0f}"]
        else:
            lines += [f"   * - {sample}", "     - not run", f"     - {reason}"]

    lines += ["", "Summary", "-------", ""]
    if figures["ran"]:
        worst_sample, worst = figures["worst"]
        verdict = "within" if worst["tc_ppm"] <= limit else "over"
        lines += textwrap.wrap(
            f"Over the {figures['ran']} samples that ran, the median trimmed TC is "
            f"{figures['median']:.2f} ppm/C and the worst is {worst['tc_ppm']:.2f} ppm/C "
            f"(sample {worst_sample}, code {worst['code']:.0f}), {verdict} the limit of {limit:g} ppm/C.",
            width=76,
        )
    else:
        lines.append("No sample ran, so there is no median or worst TC.")
    lines.append("")
    if figures["every_sample_ran"]:
        lines.append(f"Every one of the {figures['expected']} samples ran and printed its TC and code.")
    else:
        count = len(figures["not_run"]) + figures["missing"]
        lines.append(f"{count} of the {figures['expected']} samples did not run.")
        for sample, reason in figures["not_run"]:
            lines.append(f"Sample {sample} printed no TC ({reason}).")
        if figures["missing"]:
            missing = figures["missing"]
            lines.append(f"{missing} sample{'s' if missing != 1 else ''} left no run folder.")
    Path(target).write_text("\n".join(lines) + "\n")


def main(root, expected, target, seed):
    print(f"reading trim samples under {root}", flush=True)
    results = read_samples(root)
    figures = summary(results, expected)
    write(results, figures, target, seed)
    status = "every sample ran" if figures["every_sample_ran"] else f"{figures['expected'] - figures['ran']} samples did not run"
    print(f"wrote {target}: {figures['ran']} of {expected} samples ran, {status}")
    return 0 if figures["every_sample_ran"] else 1


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: tc_mismatch_record.py RUN_FOLDER SAMPLES SEED OUT.rst")
    sys.exit(main(sys.argv[1], int(sys.argv[2]), sys.argv[4], sys.argv[3]))
