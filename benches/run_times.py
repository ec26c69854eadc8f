#!/usr/bin/env python3
"""Bench run times"""

import sys
from pathlib import Path


def run_times(root):
    """Seconds of every run under ROOT/spec/BENCH/RUN, from its command file to the last write of its log."""
    times = {}
    for command in sorted(Path(root).glob("spec/*/*/*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            continue
        bench, run = command.parent.parent.name, command.parent.name
        seconds = log.stat().st_mtime - command.stat().st_mtime
        times.setdefault(bench, {})[run] = max(seconds, 0.0)
    return times


def corner_of(run):
    """Corner of a run folder; samples are counted under their corner."""
    return run.split("_sample_")[0]


def lines(times):
    """One line per bench and corner, samples summed, slowest bench first."""
    rows = []
    for bench, runs in times.items():
        corners = {}
        for run, seconds in runs.items():
            total, count, longest = corners.get(corner_of(run), (0.0, 0, 0.0))
            corners[corner_of(run)] = (total + seconds, count + 1, max(longest, seconds))
        rows.append((sum(runs.values()), bench, corners))
    out = []
    for total, bench, corners in sorted(rows, key=lambda row: (-row[0], row[1])):
        out.append(f"{bench:<12} {total:8.0f} s in all")
        for corner, (seconds, count, longest) in sorted(corners.items()):
            detail = f", {count} runs, longest {longest:.0f} s" if count > 1 else ""
            out.append(f"  {corner:<28} {seconds:8.0f} s{detail}")
    return out


def main(roots):
    for root in roots:
        times = run_times(root)
        if not times:
            continue
        print(f"run times under {root}: {sum(len(runs) for runs in times.values())} runs")
        for line in lines(times):
            print(line)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: run_times.py RUN_FOLDER...")
    main(sys.argv[1:])
