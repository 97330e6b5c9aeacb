import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / ".ci" / "bench_times.py"
CASES = Path(__file__).resolve().parent / "cases" / "bench_times"


def bench_times(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_minutes_of_each_bench_and_their_sum():
    done = bench_times(CASES / "complete")
    assert done.returncode == 0, done.stdout
    assert done.stdout.splitlines() == [
        "ci: bench delay at ss_hot: cpu 2.50 min, wall 2.55 min",
        "ci: bench lane at tt: cpu 16.00 min, wall 16.50 min",
        "ci: bench term at tt: cpu 0.05 min, wall 0.06 min",
        "ci: CPU over all benches 18.55 min",
        "ci: CPU over all benches 1.16 tt lanes of this run (lane at tt 16.00 min)",
    ]


def test_a_bench_without_cpu_figure_fails():
    done = bench_times(CASES / "missing")
    assert done.returncode != 0
    assert "ci: bench comp_ac at tt: no cpu_s and wall_s" in done.stdout
    assert "FAIL" in done.stdout and "comp_ac at tt" in done.stdout.splitlines()[-1]


def test_a_garbled_cpu_figure_fails(tmp_path):
    run = tmp_path / "spec" / "term" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("cpu_s = nan\nwall_s = 1.0\n")
    assert bench_times(tmp_path).returncode != 0
    (run / "run.log").write_text("cpu_s = 1.0s\nwall_s = 1.0\n")
    assert bench_times(tmp_path).returncode != 0


def test_an_empty_or_absent_folder_fails(tmp_path):
    assert bench_times(tmp_path).returncode != 0
    (tmp_path / "spec").mkdir()
    assert bench_times(tmp_path).returncode != 0
    assert bench_times(tmp_path / "absent").returncode != 0


def test_the_sum_needs_a_tt_lane(tmp_path):
    for bench, corner, cpu in (("lane", "ss_hot", 960.0), ("delay", "tt", 150.0)):
        run = tmp_path / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"cpu_s = {cpu}\nwall_s = 1.0\n")
    done = bench_times(tmp_path)
    assert done.returncode != 0
    assert "tt lanes" not in done.stdout and "the lane at tt" in done.stdout.splitlines()[-1]


def test_a_zero_tt_lane_fails(tmp_path):
    run = tmp_path / "spec" / "lane" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("cpu_s = 0\nwall_s = 1.0\n")
    assert bench_times(tmp_path).returncode != 0


def test_lanes_count_the_tt_lane_not_another_corner(tmp_path):
    for bench, corner, cpu in (("lane", "tt", 120.0), ("lane", "ss_hot", 480.0)):
        run = tmp_path / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"cpu_s = {cpu}\nwall_s = 1.0\n")
    done = bench_times(tmp_path)
    assert done.returncode == 0, done.stdout
    assert done.stdout.splitlines()[-1] == "ci: CPU over all benches 5.00 tt lanes of this run (lane at tt 2.00 min)"


def test_the_faults_reruns_count_in_the_sum(tmp_path):
    for folder, bench, corner, cpu in ((tmp_path / "spec", "lane", "tt", 600.0),
                                       (tmp_path / "faults" / "unit" / "run" / "spec", "delay", "ss_hot", 150.0)):
        run = folder / bench / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"cpu_s = {cpu}\nwall_s = 1.0\n")
    done = bench_times(tmp_path)
    assert done.returncode == 0, done.stdout
    assert "ci: bench delay (fault unit) at ss_hot: cpu 2.50 min, wall 0.02 min" in done.stdout
    assert "ci: CPU over all benches 12.50 min" in done.stdout


def test_a_fault_rerun_without_cpu_fails(tmp_path):
    for folder, bench, text in ((tmp_path / "spec", "lane", "cpu_s = 600\nwall_s = 1\n"),
                                (tmp_path / "faults" / "unit" / "run" / "spec", "delay", "wall_s = 1\n")):
        run = folder / bench / "tt"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    done = bench_times(tmp_path)
    assert done.returncode != 0
    assert "delay (fault unit) at tt" in done.stdout.splitlines()[-1]
