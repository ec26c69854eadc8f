import pytest

from jabtrim.ngspice import read_figures
from jabtrim.trim_bench import read_sweep, SWEEP_TEMPS


def test_reads_printed_figures():
    print("figures printed by echo and meas are read")
    text = "noise\nreading_v = 1.2503\ninternal_v = 1.25071e+00\n"
    figures = read_figures(text, ["reading_v", "internal_v"])
    assert figures == {"reading_v": 1.2503, "internal_v": 1.25071}


def test_missing_figure_fails():
    print("a figure that was never printed must fail")
    with pytest.raises(ValueError):
        read_figures("reading_v = 1.25\n", ["reading_v", "internal_v"])


def test_garbled_figure_fails():
    print("a figure that is not a number must fail")
    with pytest.raises(ValueError):
        read_figures("reading_v = 1.2.5\n", ["reading_v"])
    with pytest.raises(ValueError):
        read_figures("reading_v = \n", ["reading_v"])


def test_sweep_file_is_read(tmp_path):
    print("a full sweep file is read in order")
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f" {t:.6e}  {1.25 + t * 1e-6:.9e}\n" for t in SWEEP_TEMPS))
    temps, volts = read_sweep(path)
    assert temps[0] == -40 and temps[-1] == 85
    assert volts[-1] == pytest.approx(1.25 + 85e-6)


def test_short_or_garbled_sweep_fails(tmp_path):
    print("a sweep that stops early or has extra columns must fail")
    path = tmp_path / "short.txt"
    path.write_text("".join(f" {t}  1.25\n" for t in SWEEP_TEMPS[:-1]))
    with pytest.raises(ValueError):
        read_sweep(path)
    path.write_text(" -40 1.25 7\n")
    with pytest.raises(ValueError):
        read_sweep(path)
