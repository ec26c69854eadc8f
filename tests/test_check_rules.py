# Rule check tests

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rule_cases.py")
rule_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_cases)

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def check(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True)
    print(result.stdout)
    return result


def counts(output):
    return {rule: int(count) for rule, count in re.findall(r"^  (\S+) +(\d+)  ", output, re.M)}


def test_one_violation_of_each_kind(tmp_path):
    print("one LU.b, M1.e, M2.e, M3.f and TM2.bR violation, each found once")
    result = check(rule_cases.one_of_each(tmp_path))
    expected = {rule: 0 for rule in RULES}
    expected.update({"LU.b": 1, "M1.e": 1, "M2.e": 1, "M3.f": 1, "TM2.bR": 1})
    assert counts(result.stdout) == expected
    assert "at (1.000, 1.000) um" in result.stdout
    assert result.returncode == 1


def test_cases_at_the_limits_pass(tmp_path):
    print("spaces of exactly 0.22, 0.24, 0.6 and 5 um and a tie 19 um away pass")
    result = check(rule_cases.at_limits(tmp_path))
    assert counts(result.stdout) == {rule: 0 for rule in RULES}
    assert result.returncode == 0


def test_far_end_of_long_n_plus_fails(tmp_path):
    print("an N+ strip whose far end is more than 20 um from its tie fails")
    result = check(rule_cases.far_end(tmp_path))
    assert counts(result.stdout)["LU.b"] == 1
    assert result.returncode == 1


def test_clean_case_passes(tmp_path):
    print("a well tap, narrow metal and runs of exactly the limit pass")
    result = check(rule_cases.clean(tmp_path))
    assert counts(result.stdout) == {rule: 0 for rule in RULES}
    assert result.returncode == 0


def test_missing_file_fails(tmp_path):
    print("a missing GDS fails")
    result = check(tmp_path / "missing.gds")
    assert "file not found" in result.stdout
    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    print("a file that is not GDS fails")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream " * 40)
    result = check(garbled)
    assert "cannot read GDS" in result.stdout
    assert result.returncode != 0


def test_empty_file_fails(tmp_path):
    print("an empty file fails")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    result = check(empty)
    assert "file is empty" in result.stdout
    assert result.returncode != 0


def test_gds_without_top_cell_fails(tmp_path):
    print("a GDS with no cells fails")
    no_cells = tmp_path / "no_cells.gds"
    db.Layout().write(str(no_cells))
    result = check(no_cells)
    assert "no top cell" in result.stdout
    assert result.returncode != 0


def test_bad_file_among_good_ones_fails(tmp_path):
    print("a clean GDS listed with a missing one still fails")
    result = check(rule_cases.clean(tmp_path), tmp_path / "missing.gds")
    assert counts(result.stdout) == {rule: 0 for rule in RULES}
    assert result.returncode != 0
