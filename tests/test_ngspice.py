import pytest

from jabtrim.ngspice import read_figures
from jabtrim.trim_bench import read_sweep, r1_expected, SWEEP_TEMPS


def line(temp, vref, r1=None, a1_input=0.0, a2_input=0.0):
    """One sweep line as wrdata writes it, R1 at its running value unless given."""
    r1 = r1_expected(temp) if r1 is None else r1
    return f" {temp}  {vref}  {temp}  {r1}  {temp}  {a1_input}  {temp}  {a2_input}\n"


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
    path.write_text("".join(line(f"{t:.6e}", f"{1.25 + t * 1e-6:.9e}", r1_expected(t)) for t in SWEEP_TEMPS))
    temps, volts = read_sweep(path)
    assert temps[0] == -40 and temps[-1] == 85
    assert volts[-1] == pytest.approx(1.25 + 85e-6)


def test_sweep_from_hot_to_cold_is_read_in_rising_order(tmp_path):
    print("a sweep written from 85 C down to -40 C comes back in rising order")
    path = tmp_path / "down.txt"
    path.write_text("".join(line(t, 1.25 + t * 1e-6) for t in reversed(SWEEP_TEMPS)))
    temps, volts = read_sweep(path)
    assert temps[0] == -40 and temps[-1] == 85
    assert volts[0] == pytest.approx(1.25 - 40e-6)


def test_short_or_garbled_sweep_fails(tmp_path):
    print("a sweep that stops early or has extra columns must fail")
    path = tmp_path / "short.txt"
    path.write_text("".join(line(t, 1.25) for t in SWEEP_TEMPS[:-1]))
    with pytest.raises(ValueError):
        read_sweep(path)
    path.write_text(" -40 1.25 -40 0.08 -40 0 -40\n")
    with pytest.raises(ValueError):
        read_sweep(path)
    path.write_text(" -40 1.25 -39 0.08 -40 0 -40 0\n")
    with pytest.raises(ValueError):
        read_sweep(path)


def test_sweep_off_the_running_branch_fails(tmp_path):
    print("a sweep point where R1 holds almost nothing must fail, at either end")
    for dead in (SWEEP_TEMPS[0], SWEEP_TEMPS[-1]):
        path = tmp_path / f"dead_{dead}.txt"
        path.write_text("".join(
            line(t, 0.69, 0.0015) if t == dead else line(t, 1.25) for t in SWEEP_TEMPS))
        with pytest.raises(RuntimeError):
            read_sweep(path)


@pytest.mark.parametrize("fault", ["a1", "a2", "r1"])
def test_sweep_point_with_an_open_loop_fails(tmp_path, fault):
    print(f"a sweep point with {fault} off its running value must fail")
    path = tmp_path / "open.txt"
    bad = {"a1": dict(a1_input=3e-3), "a2": dict(a2_input=-3e-3), "r1": dict(r1=r1_expected(0) * 1.12)}[fault]
    path.write_text("".join(line(t, 1.25, **bad) if t == 0 else line(t, 1.25) for t in SWEEP_TEMPS))
    with pytest.raises(RuntimeError):
        read_sweep(path)


def test_sweeps_up_and_down_from_27_c_are_joined(tmp_path):
    print("an upward and a downward sweep from 27 C join into one, 27 C once")
    up = tmp_path / "up.txt"
    down = tmp_path / "down.txt"
    up.write_text("".join(line(t, 1.25 + t * 1e-6) for t in SWEEP_TEMPS if t >= 27))
    down.write_text("".join(line(t, 1.25 + t * 1e-6) for t in reversed(SWEEP_TEMPS) if t <= 27))
    temps, volts = read_sweep(up, down)
    assert temps == SWEEP_TEMPS
    assert volts[SWEEP_TEMPS.index(27)] == pytest.approx(1.25 + 27e-6)
    with pytest.raises(ValueError):
        read_sweep(up)
