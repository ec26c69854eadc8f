import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tc_mismatch_record.py"
spec = importlib.util.spec_from_file_location("tc_mismatch_record", SCRIPT)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def make_samples(root, logs):
    for sample, text in logs.items():
        folder = Path(root) / "spec" / "trim" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)


def test_known_answer(tmp_path):
    print("TC of 10, 20 and 30 ppm/C gives median 20 and worst 30 at sample 20003")
    make_samples(tmp_path, {
        20001: "code = 16\ntc_ppm = 10.000\n",
        20002: "code = 12\ntc_ppm = 20.000\n",
        20003: "code = 21\ntc_ppm = 30.000\n",
    })
    results = record.read_samples(tmp_path)
    figures = record.summary(results, 3)
    assert figures["median"] == 20 and figures["worst"][0] == 20003
    assert figures["every_sample_ran"]
    record.write(results, figures, tmp_path / "out.rst", 2)
    text = " ".join((tmp_path / "out.rst").read_text().split())
    assert "median trimmed TC is 20.00 ppm/C and the worst is 30.00 ppm/C" in text
    assert "(sample 20003, code 21), within the limit of 40 ppm/C" in text
    assert "Every one of the 3 samples ran" in text
    assert record.main(tmp_path, 3, tmp_path / "main.rst", 2) == 0


def test_missing_sample_is_reported_as_not_run(tmp_path):
    print("a sample that stopped before its TC, and one with no folder, are not run")
    make_samples(tmp_path, {
        20001: "code = 16\ntc_ppm = 10.000\n",
        20002: "code = 12\nRuntimeError: core is not running in sweep_12_power_up\n",
        20003: None,
    })
    results = record.read_samples(tmp_path)
    figures = record.summary(results, 4)
    assert not figures["every_sample_ran"]
    assert [sample for sample, _ in figures["not_run"]] == [20002, 20003]
    assert figures["missing"] == 1
    record.write(results, figures, tmp_path / "out.rst", 2)
    text = (tmp_path / "out.rst").read_text()
    assert "3 of the 4 samples did not run." in text
    assert "Sample 20002 printed no TC (RuntimeError: core is not running" in text
    assert "Sample 20003 printed no TC (no log)." in text
    assert "1 sample left no run folder." in text
    assert "Every one" not in text
    assert record.main(tmp_path, 4, tmp_path / "main.rst", 2) == 1


@pytest.mark.parametrize("garbled", ["code = 16\ntc_ppm = 1.2.3\n", "code = sixteen\ntc_ppm = 10\n", "code = 40\ntc_ppm = 10\n"])
def test_garbled_log_fails(tmp_path, garbled):
    print(f"a garbled figure must fail: {garbled!r}")
    make_samples(tmp_path, {20001: garbled})
    with pytest.raises(ValueError):
        record.read_samples(tmp_path)
