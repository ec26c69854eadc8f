import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "mismatch_report.py"
spec = importlib.util.spec_from_file_location("mismatch_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def make_samples(root, bench, log_name, texts):
    for index, text in enumerate(texts, start=1):
        folder = Path(root) / bench / "spec" / bench / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / log_name).write_text(text)


def test_last_printed_value_counts():
    print("the last 'name = number' line of a log wins, other lines are skipped")
    figures = report.read_figures("vref_v = 1.2\nnoise\nvref_v = 1.25\ncode = 16\nx = abc\n")
    assert figures == {"vref_v": 1.25, "code": 16.0}


def test_percentile_by_nearest_rank():
    print("the 99th percentile of 1..100 is 99, of 1..300 is 297; order does not matter")
    assert report.percentile(list(range(100, 0, -1)), 0.99) == 99
    assert report.percentile(list(range(1, 301)), 0.99) == 297
    with pytest.raises(ValueError):
        report.percentile([], 0.99)


def test_sample_without_figure_is_a_listed_failure(tmp_path):
    print("a sample that printed no figure is listed with its error, not counted")
    make_samples(tmp_path, "op", "run.log", ["vref_v = 1.20\n", "Error: timestep too small\n", "vref_v = 1.30\n"])
    count, values, failures = report.read_bench(tmp_path, "op", "run.log", ["vref_v"])
    assert count == 3
    assert values["vref_v"] == [1.20, 1.30]
    assert failures == [("tt_sample_2", "Error: timestep too small")]


def test_summary_of_known_spread(tmp_path):
    print("VREF of 1.2 and 1.3 V gives 70.7 mV sigma; TC of 10 and 50 gives one part over 40")
    make_samples(tmp_path, "op", "run.log", ["vref_v = 1.2\n", "vref_v = 1.3\n"])
    make_samples(tmp_path, "offset", "run.log", ["offset_a1_mv = 0.1\noffset_a2_mv = -0.2\n", "offset_a1_mv = 0.3\noffset_a2_mv = 0.2\n"])
    make_samples(tmp_path, "trim", "command.log", ["tc_ppm = 10\ncode = 12\n", "tc_ppm = 50\ncode = 20\n"])
    figures = report.summary(tmp_path)
    assert figures["vref_sigma_mv"] == pytest.approx(70.71, abs=0.01)
    assert figures["offset_a2_sigma_mv"] == pytest.approx(0.2828, abs=1e-3)
    assert figures["tc_worst"] == 50 and figures["tc_over_40"] == 1
    assert figures["codes"] == (12, 20)
    report.write(figures, tmp_path / "out.rst")
    assert "Every sample of the three benches ran" in (tmp_path / "out.rst").read_text()


def test_missing_runs_fail(tmp_path):
    print("a bench with no sample folders must fail")
    with pytest.raises(FileNotFoundError):
        report.summary(tmp_path)


def test_bench_not_run_is_written_as_not_run(tmp_path):
    print("with only op samples, the offsets and the TC read 'not run'")
    make_samples(tmp_path, "op", "run.log", ["vref_v = 1.2\n", "vref_v = 1.3\n"])
    figures = report.summary(tmp_path)
    report.write(figures, tmp_path / "out.rst")
    text = (tmp_path / "out.rst").read_text()
    assert "``trim``: not run" in text and "``offset``: not run" in text
    assert "Every sample of the three benches ran" not in text
