import subprocess
import sys
from pathlib import Path

RECORD = Path(__file__).resolve().parent.parent / "benches" / "record.py"


def record(folder):
    return subprocess.run([sys.executable, str(RECORD), "delay", "tt", str(folder)], capture_output=True, text=True)


def test_figures_of_a_command_bench(tmp_path):
    run = tmp_path / "spec" / "delay" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("code 3 delay 41.2 ps\nrange_ps = 188.41\nmax_step_ps = 3.329\nnot = a number\n")
    done = record(tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines()[1:] == ["range_ps = 188.41", "max_step_ps = 3.329"]


def test_missing_log_fails(tmp_path):
    done = record(tmp_path)
    assert done.returncode != 0 and "no log" in done.stderr


def test_log_without_figures_fails(tmp_path):
    run = tmp_path / "spec" / "delay" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("ngspice crashed\n")
    assert record(tmp_path).returncode != 0
