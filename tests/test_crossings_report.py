import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "crossings_report.py"
spec = importlib.util.spec_from_file_location("crossings_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def test_figures_and_missed_rows_are_read(tmp_path):
    print("the bench's figure line is kept and a missed row is counted once")
    for name in ("fast_hot_3v0", "ss_passives_fast", "ff_passives_slow"):
        (tmp_path / f"psrr_{name}.log").write_text(
            "psrr x: psrr_10k_db=70.2\nrow psrr, met on the schematic: 70.2 dB\n")
    (tmp_path / "psrr_slow_cold_3v6.log").write_text(
        "psrr slow_cold vdd=3.6: psrr_10k_db=48.1\n"
        "row psrr, missed on the schematic: 48.1 dB (at least 50) at slow_cold\n"
        "row psrr_stretch, met on the schematic: 48.1 dB\n")
    missed = report.write(tmp_path, ["psrr"], tmp_path / "out.rst")
    text = (tmp_path / "out.rst").read_text()
    assert missed == 1
    assert "psrr_10k_db=48.1" in text
    assert "Row psrr, missed" in text


def test_missing_log_reads_as_not_run(tmp_path):
    print("a crossing without its log is printed as not run, never as met")
    assert report.write(tmp_path, ["op"], tmp_path / "out.rst") == 4
    text = (tmp_path / "out.rst").read_text()
    assert "``op``: not run" in text
    assert "Every run printed" not in text
