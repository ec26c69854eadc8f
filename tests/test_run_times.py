import importlib.util
import os
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "run_times.py"
spec = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def make_run(root, bench, run, log_name, seconds):
    folder = Path(root) / "spec" / bench / run
    folder.mkdir(parents=True)
    command = folder / f"{log_name}.cmd"
    log = folder / log_name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_times_from_command_file_to_log(tmp_path):
    print("a run takes from its command file to the last write of its log")
    make_run(tmp_path, "idle", "slow_cold", "run.log", 42)
    make_run(tmp_path, "trim", "tt", "command.log", 76)
    make_run(tmp_path, "trim", "tt_sample_1", "command.log", 50)
    make_run(tmp_path, "trim", "tt_sample_2", "command.log", 60)
    times = run_times.run_times(tmp_path)
    assert times == {"idle": {"slow_cold": 42}, "trim": {"tt": 76, "tt_sample_1": 50, "tt_sample_2": 60}}
    text = "\n".join(run_times.lines(times))
    assert text.splitlines()[0].split() == ["trim", "186", "s", "in", "all"]
    assert "186 s, 3 runs, longest 76 s" in text


def test_run_without_log_is_left_out(tmp_path):
    print("a run that never wrote its log has no time")
    make_run(tmp_path, "idle", "tt", "run.log", 30)
    (tmp_path / "spec" / "idle" / "tt" / "run.log").unlink()
    assert run_times.run_times(tmp_path) == {}
