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


def test_run_with_settings_names_the_crossing(tmp_path):
    run = tmp_path / "spec" / "term" / "ff_cold_temp_100.0_vdd_0.665"
    run.mkdir(parents=True)
    (run / "run.log").write_text("leg_ohm_min = 42.639\n")
    done = subprocess.run([sys.executable, str(RECORD), "term", "ff_cold", str(tmp_path), "temp=100", "vdd=0.665"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "# term at ff_cold with temp=100 vdd=0.665, schematic, printed by: "
        "signoff sim signoff/dhotrio.toml term --corner ff_cold --at temp=100 --at vdd=0.665",
        "leg_ohm_min = 42.639"]


def test_run_with_settings_needs_exactly_one_folder(tmp_path):
    for name in ("ff_cold_temp_100.0", "ff_cold_temp_-20.0"):
        (tmp_path / "spec" / "term" / name).mkdir(parents=True)
        (tmp_path / "spec" / "term" / name / "run.log").write_text("leg_ohm_min = 42.639\n")
    done = subprocess.run([sys.executable, str(RECORD), "term", "ff_cold", str(tmp_path), "temp=100"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_run_with_settings_leaves_out_the_wire_load_run(tmp_path):
    for name, value in (("ss_cold_cscale_0.85_rscale_0.85", "52.27"),
                        ("ss_cold_cscale_0.85_cwire_3e-16_rscale_0.85", "57.1")):
        (tmp_path / "spec" / "clock_path" / name).mkdir(parents=True)
        (tmp_path / "spec" / "clock_path" / name / "command.log").write_text(f"code0_edge_ps = {value}\n")
    done = subprocess.run([sys.executable, str(RECORD), "clock_path", "ss_cold", str(tmp_path), "rscale=0.85",
                           "cscale=0.85"], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[1:] == ["code0_edge_ps = 52.27"]
