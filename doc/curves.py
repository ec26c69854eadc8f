#!/usr/bin/env python3
# Datasheet curves

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]
WIDTH_IN = 5.0
HEIGHT_IN = 3.2
DPI = 110
TC_LIMIT_PPM = 40
TC_STRETCH_PPM = 25


class CurveError(Exception):
    pass


def read_columns(path, count):
    """Rows of `count` numbers from a whitespace or comma table, skipping comments and headers."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#") or text[0].isalpha():
            continue
        fields = re.split(r"[,\s]+", text)
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a row of numbers: {text!r}") from None
        if len(values) != count:
            raise CurveError(f"{path}:{number}: {len(values)} columns, expected {count}")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: value not finite: {text!r}")
        rows.append(values)
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two rows")
    return rows


def read_code(path):
    """Trim code written on the first line of a trimmed sweep."""
    first = Path(path).read_text().splitlines()[0]
    match = re.fullmatch(r"# code (\d+)", first.strip())
    if not match:
        raise CurveError(f"{path}: first line names no trim code")
    return int(match.group(1))


def read_trimmed_sweep(path):
    rows = read_columns(path, 2)
    return read_code(path), [row[0] for row in rows], [row[1] for row in rows]


def read_psrr(path):
    """Frequency and rejection from ngspice's wrdata of the psrr bench."""
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def read_startup(path):
    """Time, vdd and vref from ngspice's wrdata, which repeats the time before each vector."""
    rows = read_columns(path, 4)
    if any(row[0] != row[2] for row in rows):
        raise CurveError(f"{path}: the two time columns differ")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def read_model_tcs(path):
    """Trimmed TCs of the model's draws, from rows of draw, code and TC."""
    rows = read_columns(path, 3)
    return [row[2] for row in rows]


def read_record_tcs(path):
    """Trimmed TCs of the transistor samples from the list table of a record page."""
    lines = Path(path).read_text().splitlines()
    values = []
    for index, line in enumerate(lines):
        if re.fullmatch(r"\s*\* - \d+", line) and index + 1 < len(lines):
            match = re.fullmatch(r"\s*- ([0-9.]+)", lines[index + 1])
            if not match:
                raise CurveError(f"{path}:{index + 2}: sample without a trimmed TC")
            values.append(float(match.group(1)))
    if not values:
        raise CurveError(f"{path}: no samples in its table")
    return values


def run_file(runs, bench, corner, name):
    """File of one bench run at one corner, without the runs of its other conditions."""
    path = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner / name
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    return path


def new_figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.grid(True, alpha=0.3)
    return pyplot, figure, axes


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_trimmed_vref(sweeps, path):
    pyplot, figure, axes = new_figure()
    for corner, (code, temps, volts) in sweeps.items():
        axes.plot(temps, [v * 1e3 for v in volts], marker="o", markersize=3, label=f"{corner}, code {code}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after trim, extracted core")
    axes.legend(fontsize=8, loc="center right")
    save(pyplot, figure, path)


def plot_psrr(freqs, rejection, path):
    pyplot, figure, axes = new_figure()
    axes.semilogx(freqs, rejection)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at tt, middle code")
    save(pyplot, figure, path)


def plot_startup(times, vdd, vref, path):
    pyplot, figure, axes = new_figure()
    axes.plot([t * 1e3 for t in times], vdd, label="vdd")
    axes.plot([t * 1e3 for t in times], vref, label="vref")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up from a 1 ms supply ramp at tt")
    axes.legend(fontsize=8)
    save(pyplot, figure, path)


def plot_tc_histogram(model_tcs, transistor_tcs, path):
    pyplot, figure, axes = new_figure()
    top = max(max(model_tcs), max(transistor_tcs), TC_LIMIT_PPM) * 1.05
    bins = [top * index / 40 for index in range(41)]
    axes.hist(model_tcs, bins=bins, density=True, alpha=0.6, label=f"model, {len(model_tcs)} draws")
    axes.hist(transistor_tcs, bins=bins, density=True, alpha=0.6, label=f"transistors, {len(transistor_tcs)} samples")
    axes.axvline(TC_STRETCH_PPM, color="gray", linestyle=":")
    axes.axvline(TC_LIMIT_PPM, color="red", linestyle="--")
    axes.set_xlabel("Trimmed TC, -40 to 85 C (ppm/C)")
    axes.set_ylabel("Density")
    axes.set_title("Trimmed TC under mismatch at tt")
    axes.legend(fontsize=8)
    save(pyplot, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the runs of make datasheet.")
    parser.add_argument("runs", type=Path, help="folder holding the runs of make datasheet")
    parser.add_argument("record", type=Path, help="record page with the transistor samples' trimmed TCs")
    parser.add_argument("images", type=Path, help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    arguments.images.mkdir(parents=True, exist_ok=True)

    try:
        print("reading the trimmed sweeps")
        sweeps = {corner: read_trimmed_sweep(run_file(arguments.runs, "trim", corner, "trimmed_sweep.csv")) for corner in CORNERS}
        plot_trimmed_vref(sweeps, arguments.images / "vref_trimmed.png")

        print("reading the supply rejection")
        plot_psrr(*read_psrr(run_file(arguments.runs, "psrr", "tt", "psrr_curve.txt")), arguments.images / "psrr.png")

        print("reading the start-up")
        plot_startup(*read_startup(run_file(arguments.runs, "startup", "tt", "startup_wave.txt")), arguments.images / "startup.png")

        print("reading the model's draws and the transistor samples")
        model_tcs = read_model_tcs(run_file(arguments.runs, "model", "tt", "trimmed_tc.csv"))
        plot_tc_histogram(model_tcs, read_record_tcs(arguments.record), arguments.images / "tc_histogram.png")
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
